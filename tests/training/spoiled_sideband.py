from dataclasses import dataclass


@dataclass(frozen=True)
class Faults:
    """Answers spoiled on their way back, by the count of requests (1 for the first).

    A stale receiver answers the first request after a code change with its previous line,
    number and eye included."""

    garbled: tuple = ()
    lost: tuple = ()
    stale: bool = False


EVERY = range(1, 1 << 30)


def garble(line):
    return line[:-1] + ("0" if line[-1] != "0" else "1")


class SpoiledSideband:
    """A sideband receiver (mertx.sideband.Receiver) with a log of every exchange."""

    def __init__(self, receiver, faults=Faults()):
        self.receiver = receiver
        self.faults = faults
        self.exchanges = []
        self.previous_line = None
        self.previous_codes = None
        self.fate = None

    def request(self, number, cycle):
        count = len(self.exchanges) + 1
        codes = self.receiver.state_at(cycle).codes
        if count in self.faults.lost:
            self.fate = "lost"
        elif count in self.faults.garbled:
            self.fate = "garbled"
        elif self.faults.stale and self.previous_line is not None and codes != self.previous_codes:
            self.fate = "stale"
        else:
            self.fate = "good"
        self.previous_codes = codes
        self.receiver.request(number, cycle)
        self.exchanges.append({"count": count, "number": number, "cycle": cycle, "codes": codes,
                               "fate": self.fate, "line": None})

    def due(self):
        return None if self.fate == "lost" else self.receiver.due()

    def answer(self, cycle):
        if self.fate == "lost":
            return None
        line = self.receiver.answer(cycle)
        if line is None:
            return None
        delivered = {"garbled": garble(line), "stale": self.previous_line}.get(self.fate, line)
        self.previous_line = line
        self.exchanges[-1]["line"] = delivered
        return delivered

    def delivered(self):
        """The receiver's measurements that reached the firmware unspoiled, in order."""
        good = {exchange["number"] for exchange in self.exchanges if exchange["fate"] == "good" and exchange["line"]}
        return [measurement for measurement in self.receiver.measured if measurement.number in good]
