"""Worked example of the hearing-aid paper"""

from dataclasses import dataclass

from bridgesizer import equations

# Figures as printed in the paper
OUTPUT_W = 0.5
LOAD_OHM = 8.0
SWITCH_LOSS_W = 1e-3
KPRIME_A_PER_V2 = 263e-6
VGS_V = 3.3
VT_V = 0.43
L_M = 340e-9
EFFICIENCY = 0.9
RAMP_C_F = 1.1e-12
RAMP_SWING_V = 1.8
RAMP_CHARGE_S = 3950e-9
TAPER_CLOAD_F = 40e-12
TAPER_CIN1_F = 15e-15
FILTER_LOAD_OHM = 32.0
FILTER_FC_HZ = 25e3


@dataclass(frozen=True)
class Figure:
    section: str
    name: str
    value: float
    unit: str
    printed: str
    note: str = ""


def figures():
    irms = equations.irms(OUTPUT_W, LOAD_OHM)
    ron = SWITCH_LOSS_W / irms ** 2
    width = equations.width_square_law(L_M, KPRIME_A_PER_V2, ron, VGS_V, VT_V)
    ic_budget = equations.ic_power_budget(OUTPUT_W, EFFICIENCY)
    ramp = equations.ramp_current(RAMP_C_F, RAMP_SWING_V, RAMP_CHARGE_S)
    stages = equations.nearest_stages(TAPER_CLOAD_F, TAPER_CIN1_F)
    chain = equations.taper(TAPER_CLOAD_F, TAPER_CIN1_F, stages)
    lc = equations.butterworth(FILTER_LOAD_OHM, FILTER_FC_HZ)

    output = "4.5 Output Stage Design"
    driver = "H-Bridge driver stage"
    ramp_section = "Carrier signal generator"
    filter_section = "Output Filter stage"
    return [
        Figure(output, "Irms for 500 mW into 8 ohm", irms, "A", "0.25 A"),
        Figure(output, "Vrms at the load", (OUTPUT_W * LOAD_OHM) ** 0.5, "V", "2 V"),
        Figure(output, "block loss for 90% efficiency", ic_budget * 1e3, "mW", "less than 50 mW",
               "Pspk/(Pspk + Pic) = 0.9 allows 55.6 mW; the paper's 50 mW is 10% of Pspk"),
        Figure(output, "Ron for 1 mW per switch", ron * 1e3, "mOhm", "16 mOhm"),
        Figure(output, "width from eq. 4.9", width * 1e3, "mm", "at least 28 mm",
               "263 uA/V^2, Vgs 3.3 V, Vt 0.43 V, L 340 nm"),
        Figure(ramp_section, "ramp charging current, eq. 4.2", ramp * 1e6, "uA", "0920 uA",
               "the printed figure does not follow from eq. 4.2 with 1.1 pF, 1.8 V and 3950 ns; "
               "the copy's figure is damaged"),
        Figure(driver, "taper stages for 40 pF and 15 fF", chain.stages, "", "N = 8"),
        Figure(driver, "taper factor, eq. 4.12", chain.factor, "", "A = 2.68"),
        Figure(filter_section, "inductor per leg, 32 ohm, 25 kHz", lc.l_leg_h * 1e6, "uH", "L = LH = (sqrt 2/4) RL/(pi fc)"),
        Figure(filter_section, "capacitor across the load", lc.c_load_f * 1e9, "nF", "CL = 1/(2 sqrt 2 pi RL fc)"),
        Figure(filter_section, "half circuit RH", lc.half_r_ohm, "ohm", "RL = 2 RH"),
        Figure(filter_section, "half circuit LH", lc.half_l_h * 1e6, "uH", "LH = sqrt 2 RH/(2 pi fc)"),
        Figure(filter_section, "half circuit CH", lc.half_c_f * 1e9, "nF", "CH = 1/(sqrt 2 2 pi fc RH)"),
    ]


def main(args=None):
    rows = figures()
    label = max(len(row.name) for row in rows)
    section = None
    for row in rows:
        if row.section != section:
            section = row.section
            print(f"\n{section}" if row is not rows[0] else section)
        value = f"{row.value:.0f}" if row.unit == "" else f"{row.value:.4g}"
        if row.name.startswith("taper factor"):
            value = f"{row.value:.3f}"
        print(f"  {row.name:<{label}}  {value:>9} {row.unit:<5} paper: {row.printed}")
        if row.note:
            print(f"  {'':<{label}}  {row.note}")
    return 0
