#ifndef MERTX_FW_H
#define MERTX_FW_H

#ifdef __cplusplus
extern "C" {
#endif

enum mertx_status {
    MERTX_OK = 0,
    MERTX_NO_CODE = 1,
    MERTX_ERROR_HAL = 2,
    MERTX_ERROR_ID = 3,
    MERTX_ERROR_READBACK = 4,
    MERTX_ERROR_SIDEBAND = 5,
    MERTX_ERROR_TIMEOUT = 6,
    MERTX_ERROR_CALIBRATION = 7,
    MERTX_ERROR_BIAS = 8,
    MERTX_ERROR_BIAS_LOST = 9,
    MERTX_ERROR_CAL_TIMEOUT = 10,
    MERTX_ERROR_HALT = 11,
    MERTX_ERROR_CAL_ABORTED = 12,
    MERTX_ERROR_NO_ANSWER = 13,
};

/* what margin_answer returns when it does not fail */
enum mertx_answer {
    MERTX_ANSWER_LINE = 0,
    MERTX_ANSWER_NONE = 1,
};

struct mertx_code {
    int swing;
    int pe_en;
    int pe_i;
    int pe_dur;
};

/* Every callback returns 0 on success, and margin_answer returns one of enum mertx_answer.
   margin_request drops every line received before it, then sends the request with its number.
   margin_answer waits at most the given clk250 cycles and copies the first line received,
   terminated by a zero byte, into line. */
struct mertx_hal {
    void *context;
    int (*write)(void *context, int address, int value);
    int (*read)(void *context, int address, int *value);
    int (*margin_request)(void *context, int number);
    int (*margin_answer)(void *context, int cycles, char *line, int size);
    int (*wait)(void *context, int cycles);
    int (*supply_current)(void *context, const struct mertx_code *code, double *milliamps);

    int target_height_mv;
    int target_width;           /* 0.01 UI */
    int bring_up_polls;         /* of SEQ, at the CALCFG that the firmware writes */
    int poll_cycles;            /* clk250 cycles */
    int settle_cycles;          /* clk250 cycles from a code change to its margin request */
    int answer_cycles;          /* clk250 cycles, longest wait for a margin answer */
};

struct mertx_result {
    int status;
    struct mertx_code code;
    int trims[4];
    int height;                 /* 0.1 mV */
    int width;                  /* 0.01 UI */
    int codes_tried;
    int requests;               /* margin requests sent */
    int repeats;                /* of those, sent again for the same code */
    int calibration;            /* CAL at the end of bring-up or at a halt */
    int sequence;               /* SEQ at its last read */
    int register_address;       /* register of a failed read-back, else -1 */
};

int mertx_train(const struct mertx_hal *hal, struct mertx_result *result);
const char *mertx_status_name(int status);

#ifdef __cplusplus
}
#endif

#endif
