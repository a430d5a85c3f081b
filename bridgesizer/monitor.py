"""Rail monitor sizing"""

from dataclasses import dataclass

from bridgesizer import equations
from bridgesizer.errors import DesignError

# Load and hysteresis devices in series, each at the monitor's load L
LOAD_STACK = 2
HYSTERESIS_STACK = 3

# Search of the sense device's L, in um
SENSE_L_STEP_UM = 0.5
SENSE_L_MIN_UM = 0.5


@dataclass(frozen=True)
class End:
    """One process and temperature end with its fitted thick-oxide devices."""

    process: str
    temp_c: float
    nfet: object
    pfet: object

    @property
    def name(self):
        return f"{self.process}_{self.temp_c:g}c"


@dataclass(frozen=True)
class Point:
    trip_v: float
    release_v: float
    shifter_lowest_v: float
    static_a: float


def _crossing(pull, push, low, high, steps=60):
    """Rail at which the rising pull current meets the falling push current, by bisection."""
    if pull(high) <= push(high):
        return None
    if pull(low) > push(low):
        return low
    for _ in range(steps):
        middle = (low + high) / 2
        if pull(middle) > push(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def evaluate(end, sense_l_um, drive, pvdd, shifter, rail_v):
    """Trip, release, the shifter's lowest working rail and the static current at one end.

    The monitor's X node is taken at PVDD/2, where the squaring inverter switches. The
    hysteresis branch's switch is counted as a short, and each series stack as one device
    of the stack's whole L."""
    n, p = end.nfet, end.pfet
    width, load_l = drive.monitor_w_um, drive.monitor_load_l_um
    ratio = drive.monitor_current_ratio
    half = pvdd / 2

    def sense(v):
        return ratio * n.current(width, sense_l_um, v, half)

    def load(v):
        return p.current(width, LOAD_STACK * load_l, pvdd - v, half)

    def both(v):
        return load(v) + drive.monitor_hysteresis_ratio * p.current(width, HYSTERESIS_STACK * load_l, pvdd - v, half)

    trip = _crossing(sense, load, n.vth, pvdd)
    release = _crossing(sense, both, n.vth, pvdd)
    if trip is None or release is None:
        raise DesignError(f"the rail monitor never releases at {end.name} with a sense L of {sense_l_um:g} um")
    latch = p.current(drive.latch_w_um, drive.latch_l_um, pvdd, p.vth)
    lowest = equations.lowest_rail(latch, drive.shifter_flip_ratio * n.kprime, shifter[0], shifter[1], n.vth)
    static = p.current(width, LOAD_STACK * load_l, pvdd - rail_v, pvdd)
    return Point(trip, release, lowest, static)


def window(drive, rails):
    """Lowest logic rail less the ripple: the highest rail at which the monitor may still hold."""
    return min(rails) - drive.monitor_ripple_v


def margins(points, upper_v):
    """Least distance of the trip and release from the two edges of the window, over every end."""
    low = min(min(point.trip_v, point.release_v) - point.shifter_lowest_v for point in points.values())
    high = min(upper_v - max(point.trip_v, point.release_v) for point in points.values())
    return low, high


def choose_sense_l(ends, drive, pvdd, shifter, rails, corner_rails):
    """The sense L that leaves the largest least margin to both edges of the window."""
    upper = window(drive, rails)
    best = None
    steps = int(round((drive.monitor_load_l_um - SENSE_L_MIN_UM) / SENSE_L_STEP_UM))
    for step in range(steps + 1):
        length = round(SENSE_L_MIN_UM + step * SENSE_L_STEP_UM, 2)
        try:
            points = {end.name: evaluate(end, length, drive, pvdd, shifter, corner_rails[end.process])
                      for end in ends}
        except DesignError:
            continue
        low, high = margins(points, upper)
        if best is None or min(low, high) > min(best[1], best[2]):
            best = (length, low, high, points)
    if best is None or min(best[1], best[2]) <= 0:
        found = "no sense L releases it" if best is None else \
            f"at best {best[1] * 1e3:.0f} mV above the shifter and {best[2] * 1e3:.0f} mV below the rail"
        raise DesignError(f"the rail monitor has no window between the level shifter's lowest working rail and "
                          f"{upper:.3f} V (the lowest logic rail less gate_drive.monitor_ripple_v): {found}")
    return best
