# Bit patterns of the driver benches

from dataclasses import dataclass

WARM_UP = (0, 1)
ALTERNATING = (1, 0, 1, 0, 1, 0)
GROUP_LENGTH = 4
RUN_LENGTH = 4
PRBS_LENGTH = 64
DE_BRUIJN_ORDER = 4

# The energy figure leaves out the first two periods of each group
SETTLING_PERIODS = 2
ENERGY_GROUPS = ("ones", "alternating")


@dataclass(frozen=True)
class Group:
    """A named run of bits. A repeat of "run_length" repeats one bit a deck parameter's number of times."""

    name: str
    bits: tuple
    repeat: int | str = 1

    def __post_init__(self):
        if isinstance(self.repeat, str):
            if self.repeat != "run_length" or len(self.bits) != 1:
                raise ValueError(f"group {self.name}: only a single bit can repeat run_length times")
        elif self.repeat < 1:
            raise ValueError(f"group {self.name}: repeat {self.repeat} is not a positive count")
        if any(bit not in (0, 1) for bit in self.bits):
            raise ValueError(f"group {self.name}: bits must be 0 or 1")

    def expanded(self, run_length=None):
        if self.repeat == "run_length":
            if not isinstance(run_length, int) or run_length < 1:
                raise ValueError(f"group {self.name} needs a positive whole run_length, not {run_length!r}")
            return list(self.bits) * run_length
        return list(self.bits) * self.repeat


def prbs7(count, seed=0b1111111):
    """count bits of PRBS-7, x^7 + x^6 + 1, from a Fibonacci shift register.

    Stage 1 of the register is bit 0 and stage 7 is bit 6. Each step puts out stage 7, shifts every stage one
    place toward stage 7 and loads stage 6 XOR stage 7 into stage 1. With the all-ones seed the output
    therefore starts with the seven ones of the seed.
    """
    if not 0 < seed < 0x80:
        raise ValueError(f"seed {seed} is not a non-zero 7-bit value")
    register = seed
    bits = []
    for _ in range(count):
        bits.append((register >> 6) & 1)
        feedback = ((register >> 5) ^ (register >> 6)) & 1
        register = ((register << 1) | feedback) & 0x7F
    return bits


def de_bruijn(order):
    """The binary de Bruijn sequence B(2, order) that starts with order zeros (Lyndon words in order)."""
    word = [0] * (order + 1)
    sequence = []

    def extend(position, period):
        if position > order:
            if order % period == 0:
                sequence.extend(word[1 : period + 1])
            return
        word[position] = word[position - period]
        extend(position + 1, period)
        if word[position - period] == 0:
            word[position] = 1
            extend(position + 1, position)

    extend(1, 1)
    return sequence


def de_bruijn_section(order=DE_BRUIJN_ORDER):
    """B(2, order) followed by its first order - 1 bits, so that all 2^order windows appear in a line."""
    sequence = de_bruijn(order)
    return sequence + sequence[: order - 1]


def windows(bits, width):
    """The set of width-bit windows of a bit list, as tuples."""
    return {tuple(bits[index : index + width]) for index in range(len(bits) - width + 1)}


# Bench patterns
BENCHES = {
    "energy": (
        Group("warm_up", WARM_UP),
        Group("ones", (1,), "run_length"),
        Group("zeros", (0,), "run_length"),
        Group("alternating", ALTERNATING),
    ),
    "prbs": (
        Group("warm_up", WARM_UP),
        Group("prbs", tuple(prbs7(PRBS_LENGTH))),
    ),
    "charge": (
        Group("warm_up", WARM_UP),
        Group("ones", (1,), GROUP_LENGTH),
        Group("zeros", (0,), GROUP_LENGTH),
        Group("alternating", ALTERNATING),
        Group("de_bruijn", tuple(de_bruijn_section())),
    ),
}


def groups(bench):
    if bench not in BENCHES:
        raise ValueError(f"unknown bench {bench!r}; the benches are {', '.join(BENCHES)}")
    return BENCHES[bench]


def pattern(bench, run_length=None):
    """The bench's bits in order; element 0 is bit 1, applied before the first rising edge of CLK."""
    bits = []
    for group in groups(bench):
        bits.extend(group.expanded(run_length))
    return bits


def spans(bench, run_length=None):
    """The bit numbers of each group, counted from 1, as ranges."""
    result = {}
    first = 1
    for group in groups(bench):
        length = len(group.expanded(run_length))
        result[group.name] = range(first, first + length)
        first += length
    return result


def measured_bits(run_length):
    """The bits whose energy counts, by group: the ones and alternating groups past their settling periods."""
    groups = spans("energy", run_length)
    return {name: list(groups[name])[SETTLING_PERIODS:] for name in ENERGY_GROUPS}


# Windows of bit n
def output_window(number, period, offset=0.0):
    """Bit n's output cycle [nT + T/2, nT + 3T/2], PHI3 minimum to minimum."""
    start = number * period + period / 2 + offset
    return start, start + period


def energy_window(number, period, offset=0.0):
    """Bit n's energy window [nT + 3T/4, nT + 7T/4], PHI4 minimum to minimum.

    Every CMOS edge follows a CLK edge within a few ns, so the window's edges lie clear of them. The window holds
    the second half of bit n's output pulse and the capture and register edges of bit n + 1.
    """
    start = number * period + 3 * period / 4 + offset
    return start, start + period


# Latest switching of the CMOS part after each CLK edge, in seconds
# The slowest schematic figures in the timing table of the CMOS control page are a Q delay of 0.37 ns (ss_cold)
# and an R delay and reset window end of 1.22 ns (ss). The bounds lie well past them because wiring slows the
# part. On the first extracted layout RQB switched 1.2 ns after the falling edge at ss_cold (third review, E2),
# and with 8 fF on each switching net the reset window closed 2.27 ns after it (review of the CMOS plan, F2).
CMOS_TRANSITIONS = (
    ("rising", "clock inverters, input flip-flop, Q and QB", 1.0e-9),
    ("rising", "register master and pulse-chain recovery", 1.5e-9),
    ("falling", "register, RQ and RQB", 1.5e-9),
    ("falling", "reset window, R and RB, slow pulse-chain stages", 3.0e-9),
)
WINDOW_MARGIN = 0.5e-9


def clock_edges(period, clock_lead, stop):
    """CLK edges up to stop, as (time, "rising" or "falling"): rising at nT - clock_lead, falling T/2 later."""
    edges = []
    cycle = 0
    while cycle * period - clock_lead <= stop:
        for time, kind in ((cycle * period - clock_lead, "rising"), (cycle * period + period / 2 - clock_lead, "falling")):
            if 0 <= time <= stop:
                edges.append((time, kind))
        cycle += 1
    return edges


def switching_intervals(period, clock_lead, edge, stop, transitions=CMOS_TRANSITIONS):
    """Each span [t - edge/2, t + bound] in which a transition may follow a CLK edge at t, as (start, end, name)."""
    intervals = []
    for time, kind in clock_edges(period, clock_lead, stop + period):
        for after, name, bound in transitions:
            if after == kind:
                intervals.append((time - edge / 2, time + bound, name))
    return intervals


def window_clashes(times, period, clock_lead, edge, margin=WINDOW_MARGIN, transitions=CMOS_TRANSITIONS):
    """Window edges that lie within margin of a switching interval, as (time, name, distance), nearest first.

    A distance of zero or less means that the edge lies inside the interval itself.
    """
    if not times:
        raise ValueError("no window edge to check")
    if period <= 0 or margin < 0 or edge < 0:
        raise ValueError(f"period {period:g} must be positive, and margin {margin:g} and edge {edge:g} not negative")
    clashes = []
    for start, end, name in switching_intervals(period, clock_lead, edge, max(times), transitions):
        for time in times:
            distance = max(start - time, time - end)
            if distance < margin:
                clashes.append((time, name, distance))
    return sorted(clashes, key=lambda clash: clash[2])
