#include <stdlib.h>
#include <string.h>

#include "mertx_fw.h"
#include "mertx_regs.h"

#define SWING_CODES 8
#define PULSE_CURRENT_CODES 4
#define PULSE_DURATION_CODES 8
#define CODE_COUNT (SWING_CODES * (1 + PULSE_CURRENT_CODES * PULSE_DURATION_CODES))
#define LINE_SIZE 64
#define NUMBER_DIGITS 7
#define MARGIN_REQUESTS 3

/* the caller sizes bring_up_polls for this CALCFG, so it is written before every bring-up */
#define TRAINING_CALCFG MERTX_CALCFG_RESET

struct candidate {
    struct mertx_code code;
    double current;
    int order;
};

struct session {
    const struct mertx_hal *hal;
    struct mertx_result *result;
    int identified;
    int written_swing;
    int written_pe;
    int request_number;
};

static const int trim_address[4] = {
    MERTX_TRIM0_ADDR, MERTX_TRIM1_ADDR, MERTX_TRIM2_ADDR, MERTX_TRIM3_ADDR,
};

static int field(int value, int shift, int mask)
{
    return (value & mask) >> shift;
}

static int place(int value, int shift, int mask)
{
    return (value << shift) & mask;
}

/* register access */

static int read_register(struct session *session, int address, int *value)
{
    const struct mertx_hal *hal = session->hal;

    if (hal->read(hal->context, address, value) != 0)
        return MERTX_ERROR_HAL;
    return MERTX_OK;
}

static int write_checked(struct session *session, int address, int value, int write_mask)
{
    const struct mertx_hal *hal = session->hal;
    int readback = 0;

    if (hal->write(hal->context, address, value) != 0)
        return MERTX_ERROR_HAL;
    if (hal->read(hal->context, address, &readback) != 0)
        return MERTX_ERROR_HAL;
    if (((readback ^ value) & write_mask) != 0) {
        session->result->register_address = address;
        return MERTX_ERROR_READBACK;
    }
    return MERTX_OK;
}

/* The sequencer and the loop are stopped before the reset codes go back, because the loop
   ignores trim writes while it runs. Every write is tried, whatever failed before it. */
static void stop_lane(struct session *session)
{
    const struct mertx_hal *hal = session->hal;

    hal->write(hal->context, MERTX_SEQ_ADDR, place(1, MERTX_SEQ_STOP_SHIFT, MERTX_SEQ_STOP_MASK));
    hal->write(hal->context, MERTX_CAL_ADDR, place(1, MERTX_CAL_ABORT_SHIFT, MERTX_CAL_ABORT_MASK));
    hal->write(hal->context, MERTX_CALCFG_ADDR, MERTX_CALCFG_RESET);
    hal->write(hal->context, MERTX_SWING_ADDR, MERTX_SWING_RESET);
    hal->write(hal->context, MERTX_PE_ADDR, MERTX_PE_RESET);
    for (int k = 0; k < 4; k++)
        hal->write(hal->context, trim_address[k], MERTX_TRIM0_RESET);
    hal->write(hal->context, MERTX_CTRL_ADDR, MERTX_CTRL_RESET);
}

/* sideband line */

static int parse_number(const char **cursor, int *value, int signed_value)
{
    const char *text = *cursor;
    int negative = 0;
    int digits = 0;
    long number = 0;

    if (signed_value && *text == '-') {
        negative = 1;
        text++;
    }
    while (*text >= '0' && *text <= '9') {
        if (++digits > NUMBER_DIGITS)
            return -1;
        number = number * 10 + (*text - '0');
        text++;
    }
    if (digits == 0)
        return -1;
    *value = (int)(negative ? -number : number);
    *cursor = text;
    return 0;
}

static int parse_hex_digit(char digit)
{
    if (digit >= '0' && digit <= '9')
        return digit - '0';
    if (digit >= 'A' && digit <= 'F')
        return digit - 'A' + 10;
    if (digit >= 'a' && digit <= 'f')
        return digit - 'a' + 10;
    return -1;
}

static int skip(const char **cursor, const char *text)
{
    size_t length = strlen(text);

    if (strncmp(*cursor, text, length) != 0)
        return -1;
    *cursor += length;
    return 0;
}

static int parse_margin(const char *line, int *number, int *height, int *width)
{
    const char *cursor = line;
    unsigned sum = 0;

    if (skip(&cursor, "MARGIN n=") != 0 || parse_number(&cursor, number, 0) != 0)
        return -1;
    if (skip(&cursor, " h=") != 0 || parse_number(&cursor, height, 1) != 0)
        return -1;
    if (skip(&cursor, " w=") != 0 || parse_number(&cursor, width, 1) != 0)
        return -1;
    for (const char *byte = line; byte < cursor; byte++)
        sum += (unsigned char)*byte;
    if (skip(&cursor, " ck=") != 0)
        return -1;

    int high = parse_hex_digit(cursor[0]);
    int low = high < 0 ? -1 : parse_hex_digit(cursor[1]);
    if (low < 0 || cursor[2] != '\0')
        return -1;
    if ((unsigned)(high * 16 + low) != (sum & 0xFF))
        return -1;
    return 0;
}

/* bring-up and the sequencer's state */

static int halt_status(struct session *session, int sequence)
{
    int status = read_register(session, MERTX_CAL_ADDR, &session->result->calibration);

    if (status != MERTX_OK)
        return status;
    switch (field(sequence, MERTX_SEQ_FLAG_SHIFT, MERTX_SEQ_FLAG_MASK)) {
    case MERTX_SEQ_FLAG_BIAS_TIMEOUT:
        return MERTX_ERROR_BIAS;
    case MERTX_SEQ_FLAG_CAL_TIMEOUT:
        return MERTX_ERROR_CAL_TIMEOUT;
    case MERTX_SEQ_FLAG_CAL_FAIL:
        return MERTX_ERROR_CALIBRATION;
    case MERTX_SEQ_FLAG_BIAS_LOST:
        return MERTX_ERROR_BIAS_LOST;
    case MERTX_SEQ_FLAG_CAL_ABORTED:
        return MERTX_ERROR_CAL_ABORTED;
    default:
        return MERTX_ERROR_HALT;
    }
}

/* after bring-up the lane must stay ready */
static int check_ready(struct session *session)
{
    int sequence = 0;
    int status = read_register(session, MERTX_SEQ_ADDR, &sequence);

    if (status != MERTX_OK)
        return status;
    session->result->sequence = sequence;
    switch (field(sequence, MERTX_SEQ_STATE_SHIFT, MERTX_SEQ_STATE_MASK)) {
    case MERTX_SEQ_STATE_READY:
        return MERTX_OK;
    case MERTX_SEQ_STATE_HALT:
        return halt_status(session, sequence);
    default:
        return MERTX_ERROR_HALT;
    }
}

static int bring_up(struct session *session)
{
    const struct mertx_hal *hal = session->hal;
    int start = place(1, MERTX_SEQ_START_SHIFT, MERTX_SEQ_START_MASK);
    int status = write_checked(session, MERTX_CALCFG_ADDR, TRAINING_CALCFG, MERTX_CALCFG_WMASK);

    if (status != MERTX_OK)
        return status;
    status = write_checked(session, MERTX_SEQ_ADDR, start, MERTX_SEQ_WMASK);
    if (status != MERTX_OK)
        return status;

    for (int poll = 0; poll < hal->bring_up_polls; poll++) {
        int sequence = 0;
        int state = 0;

        if (hal->wait(hal->context, hal->poll_cycles) != 0)
            return MERTX_ERROR_HAL;
        status = read_register(session, MERTX_SEQ_ADDR, &sequence);
        if (status != MERTX_OK)
            return status;
        session->result->sequence = sequence;
        state = field(sequence, MERTX_SEQ_STATE_SHIFT, MERTX_SEQ_STATE_MASK);

        if (state == MERTX_SEQ_STATE_HALT)
            return halt_status(session, sequence);
        if (state == MERTX_SEQ_STATE_READY)
            return read_register(session, MERTX_CAL_ADDR, &session->result->calibration);
    }
    return MERTX_ERROR_TIMEOUT;
}

/* margin over the sideband */

/* A halt seen after an answer is reported ahead of the answer, because a lane that the sequencer
   has turned off shows the receiver a shut eye, which is no margin of the code. */
static int measure_margin(struct session *session, int *height, int *width)
{
    const struct mertx_hal *hal = session->hal;
    struct mertx_result *result = session->result;
    int status = MERTX_ERROR_NO_ANSWER;

    for (int request = 0; request < MARGIN_REQUESTS; request++) {
        char line[LINE_SIZE];
        int number = ++session->request_number;
        int answered = -1;
        int answer = 0;

        result->requests++;
        if (request > 0)
            result->repeats++;
        if (hal->margin_request(hal->context, number) != 0)
            return MERTX_ERROR_HAL;
        memset(line, 0, sizeof line);
        answer = hal->margin_answer(hal->context, hal->answer_cycles, line, LINE_SIZE);
        if (answer != MERTX_ANSWER_LINE && answer != MERTX_ANSWER_NONE)
            return MERTX_ERROR_HAL;

        int sequence_status = check_ready(session);
        if (sequence_status != MERTX_OK)
            return sequence_status;
        if (answer == MERTX_ANSWER_NONE)
            continue;

        /* a line with another number answers an earlier request, measured on another code */
        if (line[LINE_SIZE - 1] == '\0' && parse_margin(line, &answered, height, width) == 0
            && answered == number)
            return MERTX_OK;
        status = MERTX_ERROR_SIDEBAND;
    }
    return status;
}

/* code search */

static int cheaper(const void *left, const void *right)
{
    const struct candidate *a = (const struct candidate *)left;
    const struct candidate *b = (const struct candidate *)right;

    if (a->current != b->current)
        return a->current < b->current ? -1 : 1;
    return a->order - b->order;
}

static int list_candidates(struct session *session, struct candidate *list)
{
    const struct mertx_hal *hal = session->hal;
    int count = 0;

    for (int swing = 0; swing < SWING_CODES; swing++) {
        for (int pulse = -1; pulse < PULSE_CURRENT_CODES * PULSE_DURATION_CODES; pulse++) {
            struct candidate *entry = &list[count];

            entry->code.swing = swing;
            entry->code.pe_en = pulse >= 0;
            entry->code.pe_i = pulse >= 0 ? pulse / PULSE_DURATION_CODES : 0;
            entry->code.pe_dur = pulse >= 0 ? pulse % PULSE_DURATION_CODES : 0;
            entry->order = count;
            if (hal->supply_current(hal->context, &entry->code, &entry->current) != 0)
                return MERTX_ERROR_HAL;
            if (!(entry->current >= 0.0))
                return MERTX_ERROR_HAL;
            count++;
        }
    }
    qsort(list, CODE_COUNT, sizeof list[0], cheaper);
    return MERTX_OK;
}

/* returns MERTX_OK and sets changed when a register was written */
static int apply_code(struct session *session, const struct mertx_code *code, int *changed)
{
    int swing = place(code->swing, MERTX_SWING_SWING_SHIFT, MERTX_SWING_SWING_MASK);
    int pe = place(code->pe_en, MERTX_PE_PE_EN_SHIFT, MERTX_PE_PE_EN_MASK)
        | place(code->pe_i, MERTX_PE_PE_I_SHIFT, MERTX_PE_PE_I_MASK)
        | place(code->pe_dur, MERTX_PE_PE_DUR_SHIFT, MERTX_PE_PE_DUR_MASK);
    int status = MERTX_OK;

    *changed = 0;
    if (swing != session->written_swing) {
        status = write_checked(session, MERTX_SWING_ADDR, swing, MERTX_SWING_WMASK);
        if (status != MERTX_OK)
            return status;
        session->written_swing = swing;
        *changed = 1;
    }
    if (pe != session->written_pe) {
        status = write_checked(session, MERTX_PE_ADDR, pe, MERTX_PE_WMASK);
        if (status != MERTX_OK)
            return status;
        session->written_pe = pe;
        *changed = 1;
    }
    return MERTX_OK;
}

/* the smaller of the two margins against their targets, in thousandths */
static long score(const struct mertx_hal *hal, int height, int width)
{
    long height_score = 100L * height / (hal->target_height_mv > 0 ? hal->target_height_mv : 1);
    long width_score = 1000L * width / (hal->target_width > 0 ? hal->target_width : 1);

    return height_score < width_score ? height_score : width_score;
}

static int search(struct session *session)
{
    const struct mertx_hal *hal = session->hal;
    struct mertx_result *result = session->result;
    struct candidate list[CODE_COUNT];
    int best = -1;
    long best_score = 0;
    int status = list_candidates(session, list);

    if (status != MERTX_OK)
        return status;

    for (int k = 0; k < CODE_COUNT; k++) {
        int height = 0;
        int width = 0;
        int changed = 0;

        status = apply_code(session, &list[k].code, &changed);
        if (status != MERTX_OK)
            return status;

        /* the common-mode loop settles before the receiver's window opens */
        if (changed && hal->wait(hal->context, hal->settle_cycles) != 0)
            return MERTX_ERROR_HAL;
        status = measure_margin(session, &height, &width);
        if (status != MERTX_OK)
            return status;
        result->codes_tried++;

        if (height >= 10 * hal->target_height_mv && width >= hal->target_width) {
            result->code = list[k].code;
            result->height = height;
            result->width = width;
            return MERTX_OK;
        }
        if (best < 0 || score(hal, height, width) > best_score) {
            best = k;
            best_score = score(hal, height, width);
            result->code = list[k].code;
            result->height = height;
            result->width = width;
        }
    }

    /* leave the best code in the registers, since the link may still run with it */
    int changed = 0;
    status = apply_code(session, &list[best].code, &changed);
    return status != MERTX_OK ? status : MERTX_NO_CODE;
}

static int read_trims(struct session *session)
{
    for (int k = 0; k < 4; k++) {
        int value = 0;
        int status = read_register(session, trim_address[k], &value);

        if (status != MERTX_OK)
            return status;
        session->result->trims[k] = value & MERTX_TRIM0_WMASK;
    }
    return MERTX_OK;
}

static int run(struct session *session)
{
    int prbs = place(MERTX_CTRL_SRC_PRBS, MERTX_CTRL_SRC_SHIFT, MERTX_CTRL_SRC_MASK);
    int word = place(MERTX_CTRL_SRC_WORD, MERTX_CTRL_SRC_SHIFT, MERTX_CTRL_SRC_MASK);
    int identity = 0;
    int status = read_register(session, MERTX_ID_ADDR, &identity);

    if (status != MERTX_OK)
        return status;
    if (identity != MERTX_ID_RESET)
        return MERTX_ERROR_ID;
    session->identified = 1;

    status = bring_up(session);
    if (status != MERTX_OK)
        return status;
    status = read_trims(session);
    if (status != MERTX_OK)
        return status;

    /* the receiver measures PRBS only */
    status = write_checked(session, MERTX_CTRL_ADDR, prbs, MERTX_CTRL_WMASK);
    if (status != MERTX_OK)
        return status;
    status = search(session);
    if (status != MERTX_OK && status != MERTX_NO_CODE)
        return status;

    int source = write_checked(session, MERTX_CTRL_ADDR, word, MERTX_CTRL_WMASK);
    if (source != MERTX_OK)
        return source;

    /* a halt outranks both a found code and none found */
    int sequence_status = check_ready(session);
    return sequence_status != MERTX_OK ? sequence_status : status;
}

int mertx_train(const struct mertx_hal *hal, struct mertx_result *result)
{
    struct session session;

    memset(result, 0, sizeof *result);
    result->register_address = -1;
    session.hal = hal;
    session.result = result;
    session.identified = 0;
    session.written_swing = -1;
    session.written_pe = -1;
    session.request_number = 0;

    /* after a wrong ID or a failed first read nothing is written, since the device that answered
       may not be a mertx */
    result->status = run(&session);
    if (result->status != MERTX_OK && result->status != MERTX_NO_CODE && session.identified) {
        stop_lane(&session);
        result->code.swing = field(MERTX_SWING_RESET, MERTX_SWING_SWING_SHIFT, MERTX_SWING_SWING_MASK);
        result->code.pe_en = field(MERTX_PE_RESET, MERTX_PE_PE_EN_SHIFT, MERTX_PE_PE_EN_MASK);
        result->code.pe_i = field(MERTX_PE_RESET, MERTX_PE_PE_I_SHIFT, MERTX_PE_PE_I_MASK);
        result->code.pe_dur = field(MERTX_PE_RESET, MERTX_PE_PE_DUR_SHIFT, MERTX_PE_PE_DUR_MASK);
        for (int k = 0; k < 4; k++)
            result->trims[k] = MERTX_TRIM0_RESET;
    }
    return result->status;
}

const char *mertx_status_name(int status)
{
    switch (status) {
    case MERTX_OK:
        return "ok";
    case MERTX_NO_CODE:
        return "no code clears the target";
    case MERTX_ERROR_HAL:
        return "hal call failed";
    case MERTX_ERROR_ID:
        return "wrong ID register";
    case MERTX_ERROR_READBACK:
        return "read-back differs through the write mask";
    case MERTX_ERROR_SIDEBAND:
        return "garbled or misnumbered sideband answer to every request";
    case MERTX_ERROR_TIMEOUT:
        return "no ready or halt within the poll budget";
    case MERTX_ERROR_CALIBRATION:
        return "calibration failed";
    case MERTX_ERROR_BIAS:
        return "bias time-out";
    case MERTX_ERROR_BIAS_LOST:
        return "bias lost after the bias step";
    case MERTX_ERROR_CAL_TIMEOUT:
        return "calibration time-out in the sequencer";
    case MERTX_ERROR_HALT:
        return "sequencer halted or stopped without a known flag";
    case MERTX_ERROR_CAL_ABORTED:
        return "calibration aborted";
    case MERTX_ERROR_NO_ANSWER:
        return "no sideband answer to any request";
    default:
        return "unknown status";
    }
}
