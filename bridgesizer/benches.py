"""Testbenches for signoff"""

import re
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy
import scipy.linalg

from bridgesizer import fit
from bridgesizer.design import load_design
from bridgesizer.errors import DesignError
from bridgesizer.files import write_text
from bridgesizer.schematic import switch_sizes

LOAD_MA = 80
# Figures by bench, one bench to a name. ron_switches and bridge_duty print the names
# of ron and duty again.
FIGURES = {
    "ron": ("path_res_ohm", "ron_high_ohm", "ron_low_ohm"),
    "dead": ("dead_time_ns", "dead_rise_ns", "dead_fall_ns"),
    "duty": ("duty_error_pct", "tpd_rise_ns", "tpd_fall_ns"),
    "sequence": ("out_diff_mv", "peak_pvdd_ma"),
}
GENERATED_BY = "bridgesizer build (bridgesizer.benches)"

# Edge windows
LEAD_S = 2e-9
EDGE_S = 100e-12
WINDOW_S = 100e-9
# The release ramp of the timing element is slow, and steps longer than about 0.7 ns
# moved a 23 ns dead time by up to 1 ns. From 0.1 to 0.6 ns it stayed within 0.16 ns.
TMAX_S = 0.4e-9
# The first time step follows TSTEP. At 0.1 ns some windows at ss_hot stalled in their
# first picoseconds with the time step too small; 1 ps starts them cleanly.
TSTEP_S = 1e-12
SLOT_S = 100e-9
TEST_MA = LOAD_MA
LARGEST_RESISTANCE_OHM = 100
PROBES = "v(in) v(out) v(xdut.gh) v(xdut.gl)"

# Threshold replicas: the servo's gain in volts per ampere of drain-current error
SERVO_GAIN = 1e9

# Pulse widths of the full form
FULL_WIDTHS_NS = tuple(step * 0.5 for step in range(41))

# Edge windows of the whole block
BRIDGE_PROBES = "v(ina) v(outa) v(inb) v(outb)"

# Logic-rail sequence
SEQUENCE_LEAD_S = 100e-9
# The PWM starts after the rail's first corner, so that no edge meets a corner of the rail
PWM_START_S = 200e-9
RAMP_A_S = 2e-6
RAMP_B_S = 100e-6
COLLAPSE_C_S = 100e-9
RAMP_D_S = 10e-6
HOLD_S = 2e-6
SWITCHING_PERIODS = 1
SETTLE_PERIODS = 2
# Only the DC across the load is wanted, not edge times. On the schematic at three
# corners, TMAX 50 and 500 ns moved out_diff_mv by at most 0.07 mV from 10 and 100 ns
# with a third of the time points. The peak PVDD current is not resolved at either.
TMAX_SWITCHING_S = 50e-9
TMAX_STATIC_S = 500e-9
# The first step follows TSTEP. From 1 ps the 140.7 nF across the load outweighed the
# 1e12 ohm shunts by far, and the first time point failed.
TSTEP_SEQUENCE_S = 1e-9
SEQUENCE_PROBES = "v(vdd) v(pvdd) v(outa) v(outb) v(fa) v(fb) i(vpvdd)"


@dataclass(frozen=True)
class HalfCircuit:
    inductance_h: float
    capacitance_f: float
    load_ohm: float


@dataclass(frozen=True)
class BridgeLoad:
    inductance_h: float
    capacitance_f: float
    load_ohm: float


@dataclass(frozen=True)
class Train:
    name: str
    widths_ns: tuple
    rendered_ns: tuple
    duty: float
    points: str
    stop_s: float
    widths_text: str


def _number(value):
    return f"{value:.9g}"


def _templates():
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("bridgesizer", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    environment.filters["num"] = _number
    return environment


def _expm(environment):
    # Take the 2x2 matrix exponential from the period deck's template, so that
    # both decks run one copy of it.
    source, _, _ = environment.loader.get_source(environment, "period.sp.j2")
    match = re.search(r"\{%-?\s*macro expm\(.*?\{%-?\s*endmacro\s*-?%\}", source, re.S)
    if not match:
        raise DesignError("template period.sp.j2 holds no expm macro")
    return environment.from_string(match.group(0)).module.expm


def render_ron(load_ma=LOAD_MA, generated_by=GENERATED_BY):
    """The ron deck: both conducting paths of the whole block at load_ma, drivers on."""
    return _templates().get_template("ron.sp.j2").render(load_ma=load_ma, load_a=f"{load_ma / 1000:g}",
                                                         generated_by=generated_by)


def render_ron_switches(load_ma=LOAD_MA, generated_by=GENERATED_BY):
    """The same two paths on the pair of switch legs alone, for the wire corner."""
    return _templates().get_template("ron_switches.sp.j2").render(load_ma=load_ma, load_a=f"{load_ma / 1000:g}",
                                                                  generated_by=generated_by)


# Inputs from the sizing and the design

def half_circuit(sizing, source="sizing"):
    """The paper's half-circuit load of one leg, from the sizing's filter section."""
    try:
        section = sizing["filter"]
        values = HalfCircuit(float(section["half_l_uh"]) * 1e-6, float(section["half_c_nf"]) * 1e-9,
                             float(section["half_r_ohm"]))
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{source}: filter section lacks or garbles {error}") from None
    if min(values.inductance_h, values.capacitance_f, values.load_ohm) <= 0:
        raise DesignError(f"{source}: the half-circuit needs positive values, not {values}")
    return values


def bridge_load(sizing, source="sizing"):
    """The filter and load of the whole block: each output's inductor, C and R across the load."""
    try:
        section = sizing["filter"]
        values = BridgeLoad(float(section["l_leg_uh"]) * 1e-6, float(section["c_load_nf"]) * 1e-9,
                            2 * float(section["half_r_ohm"]))
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{source}: filter section lacks or garbles {error}") from None
    if min(values.inductance_h, values.capacitance_f, values.load_ohm) <= 0:
        raise DesignError(f"{source}: the bench load needs positive values, not {values}")
    return values


def sizing_design(sizing, design=None, source="sizing"):
    """The design that the sizing was made for, or the design given."""
    if design is None:
        name = sizing.get("design") if isinstance(sizing, dict) else None
        if not name:
            raise DesignError(f"{source}: names no design file, so the carrier is unknown")
        design = load_design(Path(name))
    return design


def carrier_hz(sizing, design=None, source="sizing"):
    """The carrier of the design that the sizing was made for, or of the design given."""
    return sizing_design(sizing, design, source).carrier_hz


def designed_delay_ns(sizing, source="sizing"):
    """The non-overlap delay d, gate_drive.predicted.designed_delay_ns.d of the sizing."""
    try:
        value = sizing["gate_drive"]["predicted"]["designed_delay_ns"]["d"]
    except (KeyError, TypeError):
        raise DesignError(f"{source}: no gate_drive.predicted.designed_delay_ns.d; run `bridgesizer size`") from None
    try:
        delay = float(value)
    except (TypeError, ValueError):
        raise DesignError(f"{source}: gate_drive.predicted.designed_delay_ns.d is {value!r}, not a delay") from None
    if not delay > 0.5:
        raise DesignError(f"{source}: a designed delay of {delay} ns leaves no pulse of 2d - 0.5 ns")
    return delay


def periodic_state(pvdd, r_high, r_low, load, inductance, capacitance, period, duty):
    """Inductor current and capacitor voltage of the half-circuit at the rising and the falling edge.

    The leg drives +PVDD/2 behind r_high for duty * T and -PVDD/2 behind r_low for the
    rest of the period, against the middle of the load. The deck computes the same."""
    def phase(resistance, drive, length):
        matrix = numpy.array([[-resistance / inductance, -1 / inductance],
                              [1 / capacitance, -1 / (load * capacitance)]])
        steady = numpy.array([1, load]) * drive / (load + resistance)
        return scipy.linalg.expm(matrix * length), steady

    if not 0 < duty < 1:
        raise DesignError(f"duty {duty} lies outside 0 to 1")
    high, steady_high = phase(r_high, pvdd / 2, duty * period)
    low, steady_low = phase(r_low, -pvdd / 2, (1 - duty) * period)
    identity = numpy.eye(2)
    rise = numpy.linalg.solve(identity - low @ high,
                              (identity - low) @ steady_low + low @ (identity - high) @ steady_high)
    fall = steady_high + high @ (rise - steady_high)
    return (float(rise[0]), float(rise[1])), (float(fall[0]), float(fall[1]))


def ci_widths(delay_ns):
    """Pulse widths of the short form: just past one and just short of two delays."""
    return (round(delay_ns + 0.5, 3), round(2 * delay_ns - 0.5, 3))


def replicas(sizing, source="sizing"):
    """One finger of each switch device, and the servo offset that sets its threshold current."""
    sizes = switch_sizes(sizing, source)
    table = {}
    for side in ("nfet", "pfet"):
        size = sizes[side]
        current = fit.ITH_A_PER_SQ * size["finger_w_um"] / size["l_um"]
        table[side] = {"model": size["model"], "w_um": _number(size["finger_w_um"]),
                       "l_um": _number(size["l_um"]), "offset": _number(current * SERVO_GAIN)}
    return table


def train(name, widths_ns, lead_s=LEAD_S, slot_s=SLOT_S, edge_s=EDGE_S):
    """A train of high or low input pulses, one to a slot, and its mean duty.

    A pulse is w wide at half the rail. Widths no longer than the input edge leave
    their slot empty."""
    if name not in ("high", "low"):
        raise DesignError(f"a pulse train is high or low, not {name!r}")
    widths = tuple(float(width) for width in widths_ns)
    if not widths or any(width < 0 or width * 1e-9 > slot_s / 2 for width in widths):
        raise DesignError(f"pulse widths {widths_ns} do not fit slots of {slot_s * 1e9:g} ns")
    rest, pulse = ("0", "$vdd_volts") if name == "high" else ("$vdd_volts", "0")
    points = [("0", rest)]
    rendered = []
    for slot, width in enumerate(widths):
        width_s = width * 1e-9
        if width_s <= edge_s:
            continue
        start = lead_s + slot * slot_s
        points += [(start, rest), (start + edge_s, pulse), (start + width_s, pulse), (start + width_s + edge_s, rest)]
        rendered.append(width)
    if not rendered:
        raise DesignError(f"pulse widths {widths_ns} ns leave no pulse longer than the {edge_s * 1e9:g} ns input edge")
    stop = lead_s + len(widths) * slot_s
    points.append((stop, rest))
    duty = sum(rendered) * 1e-9 / (len(widths) * slot_s)
    if name == "low":
        duty = 1 - duty
    text = " ".join(f"{time if isinstance(time, str) else _number(time)} {level}" for time, level in points)
    if len(widths) > 4 and numpy.allclose(numpy.diff(widths), widths[1] - widths[0]):
        widths_text = f"{widths[0]:g} to {widths[-1]:g} in steps of {widths[1] - widths[0]:g}"
    else:
        widths_text = " and ".join(f"{width:g}" for width in widths)
    return Train(name, widths, tuple(rendered), duty, text, stop, widths_text)


# Decks

def render_edges(bench, sizing, carrier, widths_ns=(), windows=("rise", "fall"), whole_period=False,
                 source="sizing", generated_by=GENERATED_BY, report_time=False):
    """The dead or duty deck: edge windows at the periodic state, and pulse trains."""
    if bench not in ("dead", "duty"):
        raise DesignError(f"no edge bench named {bench!r}")
    load = half_circuit(sizing, source)
    trains = [train(name, widths_ns) for name in ("high", "low")] if widths_ns else []
    environment = _templates()
    return environment.get_template(f"{bench}.sp.j2").render(
        generated_by=generated_by, bench=bench, expm=_expm(environment),
        replicas=replicas(sizing, source) if bench == "dead" else None,
        inductance=load.inductance_h, capacitance=load.capacitance_f, load=load.load_ohm,
        period=1 / carrier, test_current=TEST_MA / 1000, largest_resistance=LARGEST_RESISTANCE_OHM,
        lead=LEAD_S, edge=EDGE_S, window=WINDOW_S, tmax=TMAX_S, tstep=TSTEP_S, probes=PROBES,
        windows=windows, trains=trains, whole_period=whole_period, report_time=report_time,
        vds=_number(fit.VDS_TRIODE_V), gain=_number(SERVO_GAIN))


def render_dead(sizing, carrier, widths_ns=None, **options):
    if widths_ns is None:
        widths_ns = ci_widths(designed_delay_ns(sizing))
    return render_edges("dead", sizing, carrier, widths_ns, **options)


def render_duty(sizing, carrier, **options):
    return render_edges("duty", sizing, carrier, **options)


def render_bridge_duty(sizing, carrier, source="sizing", generated_by=GENERATED_BY):
    """The duty deck of the whole block: INA at the duty, INB its complement, one window per edge pair."""
    load = half_circuit(sizing, source)
    environment = _templates()
    return environment.get_template("bridge_duty.sp.j2").render(
        generated_by=generated_by, expm=_expm(environment),
        inductance=load.inductance_h, capacitance=load.capacitance_f, load=load.load_ohm,
        period=1 / carrier, test_current=TEST_MA / 1000, largest_resistance=LARGEST_RESISTANCE_OHM,
        lead=LEAD_S, edge=EDGE_S, window=WINDOW_S, tmax=TMAX_S, tstep=TSTEP_S, probes=BRIDGE_PROBES)


def render_sequence(sizing, design, source="sizing", generated_by=GENERATED_BY):
    """The sequence deck: four logic-rail cases of the whole block into the bench load."""
    load = bridge_load(sizing, source)
    if not design.power_w > 0:
        raise DesignError(f"{design.path}: an output power of {design.power_w} W sets no duty")
    return _templates().get_template("sequence.sp.j2").render(
        generated_by=generated_by, power=design.power_w, period=1 / design.carrier_hz,
        inductance=load.inductance_h, capacitance=load.capacitance_f, load=load.load_ohm,
        largest_resistance=LARGEST_RESISTANCE_OHM, lead=SEQUENCE_LEAD_S, pwm_start=PWM_START_S, edge=EDGE_S,
        tstep=TSTEP_SEQUENCE_S,
        ramp_a=RAMP_A_S, ramp_b=RAMP_B_S, collapse_c=COLLAPSE_C_S, ramp_d=RAMP_D_S, hold=HOLD_S,
        switching_periods=SWITCHING_PERIODS, settle_periods=SETTLE_PERIODS,
        tmax_switching=TMAX_SWITCHING_S, tmax_static=TMAX_STATIC_S, probes=SEQUENCE_PROBES)


def write_benches(sizing, out_dir, source="sizing", design=None):
    """Write every bench deck into out_dir; returns their paths by bench name.

    dead_full holds the whole list of pulse widths and runs outside CI."""
    # railwindow renders through this module's templates, so it is imported here
    from bridgesizer import railwindow

    switch_sizes(sizing, source)
    design = sizing_design(sizing, design, source)
    carrier = design.carrier_hz
    decks = {
        "ron": render_ron(),
        "ron_switches": render_ron_switches(),
        "dead": render_dead(sizing, carrier, source=source),
        "dead_full": render_dead(sizing, carrier, FULL_WIDTHS_NS, source=source),
        "duty": render_duty(sizing, carrier, source=source),
        "bridge_duty": render_bridge_duty(sizing, carrier, source=source),
        "sequence": render_sequence(sizing, design, source=source),
        "monitor": railwindow.render_monitor(sizing, source),
    }

    out_dir = Path(out_dir)
    return {name: write_text(out_dir / f"{name}.sp", text) for name, text in decks.items()}
