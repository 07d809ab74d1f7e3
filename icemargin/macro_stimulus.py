"""Macro bench stimulus: cycles, expected contents and input waveforms."""

ROWS = 16
COLUMNS = 16
PERIOD = 20e-9
EDGE = 100e-12
RESET_RELEASE = 2e-9
INIT_EDGES = (1e-9, 3e-9, 5e-9)
FIRST_ACCESS = 7e-9
LATE_INPUT = 0.5e-9

# sleep before the first access of a bench that starts asleep
SLEEP_TIME = 1.0e-6
WAKE_EDGE = FIRST_ACCESS + SLEEP_TIME

INPUTS = (["CLK", "RST_N", "EN", "WE", "SLEEP"] + [f"A{i}" for i in range(5)] + [f"D{i}" for i in range(8)]
          + [f"TRIM{i}" for i in range(3)])
OUTPUTS = [f"Q{i}" for i in range(8)]

READWRITE_WORDS = [(0, 0x55), (1, 0xAA), (2, 0x33), (4, 0xCC), (8, 0x0F), (16, 0xF0), (31, 0x96)]


class BenchError(RuntimeError):
    pass


# word and cell mapping

def cell_of(word, bit):
    return word >> 1, 2 * bit + (word & 1)


def checkerboard_word(word, inverse=False):
    row, a0 = word >> 1, word & 1
    ones = (row + a0) % 2 == 1
    return 0xFF if ones != inverse else 0x00


class ArrayState:
    """Expected contents of every cell, as the stored value of node q."""

    def __init__(self, pattern):
        self.bits = {(r, c): pattern(r, c) for r in range(ROWS) for c in range(COLUMNS)}
        self.unknown = set()

    def write(self, word, data):
        for bit in range(8):
            self.bits[cell_of(word, bit)] = (data >> bit) & 1
        self.unknown.difference_update(cell_of(word, bit) for bit in range(8))

    def read(self, word):
        if any(cell_of(word, bit) in self.unknown for bit in range(8)):
            return None
        return sum(self.bits[cell_of(word, bit)] << bit for bit in range(8))

    def forget(self, word):
        self.unknown.update(cell_of(word, bit) for bit in range(8))


# cycles

class Cycle:
    def __init__(self, kind, word=0, data=0, reset_at=None, label=""):
        self.kind = kind  # "write", "read", "idle"
        self.word = word
        self.data = data
        self.reset_at = reset_at
        self.label = label


class Stimulus:
    """Piecewise-linear levels for every input pin, built cycle by cycle."""

    def __init__(self, vdd, trim_code):
        self.vdd = vdd
        self.points = {name: [(0.0, 0)] for name in INPUTS}
        self.set_level("RST_N", 0.0, 0)
        for bit in range(3):
            self.set_level(f"TRIM{bit}", 0.0, (trim_code >> bit) & 1)

    def set_level(self, name, when, level):
        points = self.points[name]
        if points[-1][0] > when:
            raise BenchError(f"{name} stimulus goes back in time at {when * 1e9:.2f} ns")
        if when == 0.0:
            points[0] = (0.0, level)
            return
        if points[-1][1] != level:
            points.append((when, level))

    def clock(self, edges, stop):
        level_points = [(0.0, 0)]
        for index, edge in enumerate(edges):
            spacing = edges[index + 1] - edge if index + 1 < len(edges) else PERIOD
            level_points += [(edge, 1), (edge + min(spacing, PERIOD) / 2, 0)]
        self.points["CLK"] = level_points
        self.stop = stop

    def pwl(self, name):
        pieces = []
        previous_level = self.points[name][0][1]
        pieces.append((0.0, previous_level))
        for when, level in self.points[name][1:]:
            pieces.append((when, previous_level))
            pieces.append((when + EDGE, level))
            previous_level = level
        text = " ".join(f"{t * 1e9:.4f}n {level * self.vdd:.4f}" for t, level in pieces)
        return f"pwl({text})"


def drive_inputs(stimulus, when, cycle):
    stimulus.set_level("EN", when, 0 if cycle.kind == "idle" else 1)
    stimulus.set_level("WE", when, 1 if cycle.kind == "write" else 0)
    for bit in range(5):
        stimulus.set_level(f"A{bit}", when, (cycle.word >> bit) & 1)
    if cycle.kind == "write":
        for bit in range(8):
            stimulus.set_level(f"D{bit}", when, (cycle.data >> bit) & 1)


def schedule(stimulus, cycles, edges, late_inputs, previous_edge):
    """Set every input for each cycle, late after the previous edge or half a cycle ahead of its own."""
    for edge, cycle in zip(edges, cycles):
        when = previous_edge + LATE_INPUT if late_inputs else max(edge - PERIOD / 2, previous_edge + LATE_INPUT)
        drive_inputs(stimulus, when, cycle)
        if cycle.reset_at is not None:
            stimulus.set_level("RST_N", edge + cycle.reset_at[0], 0)
            stimulus.set_level("RST_N", edge + cycle.reset_at[1], 1)
        previous_edge = edge


# bench sequences

def readwrite_cycles():
    # the first two reads after wake take words that the sleep held
    cycles = [Cycle("read", 0, label="after wake"), Cycle("read", 31, label="after wake")]
    cycles += [Cycle("write", word, data, label=f"write {word}") for word, data in READWRITE_WORDS]
    cycles += [Cycle("read", 0), Cycle("read", 1)]

    # read then write the complement, Q must hold through it
    cycles += [Cycle("write", 1, 0x55)]
    cycles += [Cycle("read", word) for word in (2, 4, 8, 16)]

    # reset in the middle of a read, then two ignored edges offering a write
    cycles += [Cycle("read", 31, reset_at=(1.0e-9, 3.0e-9))]
    cycles += [Cycle("write", 4, 0x00, reset_at=None, label="ignored"), Cycle("write", 4, 0x00, label="ignored")]
    cycles += [Cycle("read", 31)]

    # reset in the middle of a write
    cycles += [Cycle("write", 2, 0xCC, reset_at=(1.0e-9, 3.0e-9))]
    cycles += [Cycle("idle"), Cycle("idle")]
    cycles += [Cycle("write", 2, 0x33), Cycle("read", 1), Cycle("read", 4), Cycle("read", 2)]
    return cycles


def readwrite_pattern():
    """Words that are written start at the complement of their first write, the rest checkerboard."""
    first = {}
    for cycle in readwrite_cycles():
        if cycle.kind == "write" and cycle.label != "ignored" and cycle.word not in first:
            first[cycle.word] = cycle.data
    bits = {}
    for word, data in first.items():
        for bit in range(8):
            bits[cell_of(word, bit)] = 1 - ((data >> bit) & 1)
    return lambda r, c: bits.get((r, c), (r + c) % 2)


def checkerboard_cycles(inverse):
    cycles = [Cycle("write", w, checkerboard_word(w, inverse)) for w in range(32)]
    cycles += [Cycle("read", w) for w in range(32)]
    return cycles


def toggle_cycles(pairs=8):
    """Write-read pairs at the highest activity, from the checkerboard.

    Each write stores the inverse checkerboard word into words 0 up, so it flips every bit of its
    word, and each read takes a word of 16 to 31 whose checkerboard word is the complement of the
    word read before, so every Q toggles. The address changes on every edge.
    """
    if not 1 <= pairs <= 16:
        raise BenchError(f"{pairs} toggle pairs, 1 to 16 fit the two halves of the array")
    unread = list(range(16, 32))
    wanted = 0x00
    cycles = []
    for index in range(pairs):
        word = next(w for w in unread if checkerboard_word(w) == wanted)
        unread.remove(word)
        cycles += [Cycle("write", index, checkerboard_word(index, inverse=True), label="toggle"),
                   Cycle("read", word, label="toggle")]
        wanted ^= 0xFF
    return cycles


def supply_current_cycles():
    cycles = []
    for index in range(4):
        word = (5 * index + 3) % 32
        cycles += [Cycle("write", word, 0x5A ^ (0xFF * (index % 2))), Cycle("read", word)]
    return cycles


def as_expected(cycle):
    """An ignored cycle is scored as idle."""
    if cycle.label == "ignored":
        return Cycle("idle", cycle.word, cycle.data, cycle.reset_at, cycle.label)
    return cycle
