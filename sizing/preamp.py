import math
from dataclasses import dataclass, field

import numpy as np

from . import cherry_hooper as ch
from .devices import DeviceDataError, DeviceTable, MismatchTable
from .search import best_point, bound_mask, gain_bandwidth_grid

# CORNERS
# (device corner, rppd sheet resistance in ohm/sq, supply, temperature)
CORNERS = {
    "tt": ("tt", 260.0, 1.20, 27.0),
    "slow_cold": ("slow_cold", 286.0, 1.08, -40.0),
    "slow_hot": ("slow_hot", 286.0, 1.08, 105.0),
    "fast_cold": ("fast_cold", 234.0, 1.32, -40.0),
    "fast_hot": ("fast_hot", 234.0, 1.32, 105.0),
}

# BIAS
UNIT_CURRENT = 10e-6             # sg13_lv_nmos w=6u l=1u on VBN
UNIT_WIDTH = 6.0
FIRST_TAIL = 140 * UNIT_CURRENT
SECOND_TAIL = 70 * UNIT_CURRENT
FEEDBACK_TAIL = 24 * UNIT_CURRENT
DAC_UNIT = 3.19e-6               # 25.5 uA from three tail units, over eight DAC unit devices
DAC_CURRENT = 63 * DAC_UNIT / 2  # each X node at mid-scale, drawn from R1 too

# BLEEDERS
# PMOS sources on VBP carry part of the pair current past R1 and R2, so the resistors
# can be larger for the same drop.
FIRST_BLEED = 110 * 50e-6 / 7.5
SECOND_BLEED = 35 * 50e-6 / 7.5
BLEED_DENSITY = 50e-6 / 7.5      # A/um, set by the VBP reference in hs_bias
BLEED_LENGTH = 0.2
BLEED_DRAIN_CAPACITANCE = 0.62e-15   # F/um, junctions and overlap at the drain
BLEED_GM_OVER_ID = 6.5

# CIRCUIT FIGURES AT EACH CORNER
# From operating points of hs_bias with the preamplifier in the ac bench, one step before the present
# sizes (M2 at 26 um, Mf at 12 um on 22 units). They must be measured again when hs_bias or the
# preamplifier currents change, because the X and Y levels follow them. On the present circuit the
# bleed currents are 0.6 % higher, and X sits 8 mV above the figure printed for slow_cold.
# The reference's lower device runs at the first tail's drain level at the slow corners only, so
# the tails carry more than nominal at tt and the fast corners.
UNIT_SCALE = {                   # tail current over nominal
    "tt": 1.047,
    "slow_cold": 0.992,
    "slow_hot": 1.007,
    "fast_cold": 1.129,
    "fast_hot": 1.173,
}
BLEED_SCALE = {                  # bleed current over nominal
    "tt": 1.028,
    "slow_cold": 0.970,
    "slow_hot": 0.983,
    "fast_cold": 1.115,
    "fast_hot": 1.154,
}
DAC_SCALE = {                    # DAC unit over DAC_UNIT
    "tt": 1.083,
    "slow_cold": 1.008,
    "slow_hot": 1.015,
    "fast_cold": 1.218,
    "fast_hot": 1.238,
}
# Bleeder gds over drain current. The Y bleeders sit nearer to saturation at the fast corners.
BLEED_CONDUCTANCE = {
    "tt": (0.64, 0.67),
    "slow_cold": (0.64, 0.67),
    "slow_hot": (0.58, 0.62),
    "fast_cold": (0.68, 0.71),
    "fast_hot": (0.62, 0.67),
}

# LENGTHS
FIRST_LENGTH = 0.2
SECOND_LENGTH = 0.2
FEEDBACK_LENGTH = 0.2

# Vgs in the circuit against the table at slow_cold. M1 and M2 sit near 0.6 V of Vds where the
# table has 0.5 V, and Mf has 1 um fingers against the table's 2.5 um.
VGS_PAIR = -0.010
VGS_FEEDBACK = 0.013

# LOADS
C_X_WIRE = 8e-15 + 3e-15         # DAC switch drains and wiring
C_Y_LOAD = 12e-15 + 5e-15        # StrongARM input in reset (ac run of hs_latch) and wiring
SOURCE = 50.0
SERIES_GATE = 100.0              # ohm at slow_cold, for the noise bound
C_GP_WIRE = 4e-15

# SERIES GATE AT EACH CORNER
# (on resistance in ohm, capacitance on each side in F) from ac runs of hs_tgate. The gate's
# own capacitance sits in the input pole with M1, so it is kept apart from the resistance.
GATE = {
    "tt": (48.0, 38e-15),
    "slow_cold": (98.0, 35e-15),
    "slow_hot": (88.0, 34e-15),
    "fast_cold": (29.0, 42e-15),
    "fast_hot": (32.0, 40e-15),
}
FIRST_RESISTOR_WIDTH = 1.0       # um
SECOND_RESISTOR_WIDTH = 0.5      # um, R2 carries about 0.12 mA

# HEADROOM AT SLOW_COLD
INPUT_COMMON_MODE = 0.78
X_LEVEL = 0.775
Y_LEVEL = 0.79
TAIL_DRAIN_MIN = 0.175           # 0.12 V of tail Vdsat at slow_cold, 50 mV of margin, 5 mV of model error

# TARGETS
GAIN_CORNER_DB = 12.0
GAIN_MARGIN_DB = 0.6
FEEDBACK_WIDTHS = np.arange(4.0, 20.1, 0.5)
BANDWIDTH_TT = 4.5e9
BANDWIDTH_CORNER = 3.6e9
INPUT_POLE_MIN = 6.0e9           # at slow_cold, behind the source and the series gate
XI_TARGET = 1.0 / math.sqrt(2.0)
NOISE_MAX = 0.45e-3
OFFSET_TOTAL_MAX = 3.0e-3        # M1 pair, M2 pair referred and the latch over the gain
OFFSET_LATCH = 1.0e-3

WIDTHS_FIRST = np.arange(30.0, 90.1, 3.0)
WIDTHS_SECOND = np.arange(10.0, 40.1, 1.0)


def rppd_resistance(length, width, sheet, temperature):
    body = sheet * length / (width + 0.006) * (1.0 + 170e-6 * (temperature - 27.0))
    heads = 2.0 * 35.0 / width * (1.0 - 950e-6 * (temperature - 27.0))
    return body + heads


def rppd_length(resistance, width, sheet, temperature):
    heads = 2.0 * 35.0 / width * (1.0 - 950e-6 * (temperature - 27.0))
    body = (resistance - heads) / (1.0 + 170e-6 * (temperature - 27.0))
    return round(body * (width + 0.006) / sheet, 2)


def rppd_capacitance(length, width):
    """Rough bar capacitance at one end, half the area and perimeter terms of the kit."""
    area = (length + 0.86) * width
    perimeter = 2.0 * (length + 0.86 + width)
    return 0.5 * (0.09e-15 * area + 0.025e-15 * perimeter)


def bleeder_width(current):
    return round(current / BLEED_DENSITY / 2.5) * 2.5


def bleeder_capacitance(current):
    return BLEED_DRAIN_CAPACITANCE * bleeder_width(current)


def bleeder_conductance(corner, current, node=0):
    return BLEED_CONDUCTANCE[corner][node] * current * BLEED_SCALE[corner]


def parallel(first, second):
    return first * second / (first + second)


def finger_count(width, finger=2.5):
    """Even finger count nearest to the given finger width, on the 10 nm grid."""
    counts = range(2, 2 * int(width / 0.3) + 2, 2)
    fits = [count for count in counts if width / count >= 0.3
            and abs(width / count * 100 - round(width / count * 100)) < 1e-6]
    return min(fits, key=lambda count: abs(math.log(width / count / finger)))


@dataclass
class Design:
    width1: float
    width2: float
    width_f: float
    r1_length: float
    r2_length: float
    gain_target_db: float
    grid: np.ndarray = field(repr=False, default=None)
    mask_noise: np.ndarray = field(repr=False, default=None)
    mask_offset: np.ndarray = field(repr=False, default=None)
    mask_gain: np.ndarray = field(repr=False, default=None)


class Preamp:
    def __init__(self, table=None, mismatch=None, wiring=(0.0, 0.0)):
        self.table = table or DeviceTable()
        self.mismatch = mismatch or MismatchTable()
        self.wiring = wiring            # extracted wiring at X and Y inside the drawn cell, in F

    def device(self, corner, width, current, length=FIRST_LENGTH):
        return self.table.figures(CORNERS[corner][0], length, width, current * UNIT_SCALE[corner])

    def second(self, corner, width):
        return self.device(corner, width, SECOND_TAIL / 2, SECOND_LENGTH)

    def feedback(self, corner, width):
        return self.device(corner, width, FEEDBACK_TAIL / 2, FEEDBACK_LENGTH)

    def resistors(self, corner, r1_length, r2_length):
        _, sheet, _, temperature = CORNERS[corner]
        return (rppd_resistance(r1_length, FIRST_RESISTOR_WIDTH, sheet, temperature),
                rppd_resistance(r2_length, SECOND_RESISTOR_WIDTH, sheet, temperature))

    def headroom_lengths(self):
        """R1 at its largest and R2 from the X and Y levels at slow_cold."""
        _, sheet, supply, temperature = CORNERS["slow_cold"]
        scale = UNIT_SCALE["slow_cold"]
        bleed = BLEED_SCALE["slow_cold"]
        r1 = (supply - X_LEVEL) / ((FIRST_TAIL + FEEDBACK_TAIL) / 2 * scale
                                   + DAC_CURRENT * DAC_SCALE["slow_cold"] - FIRST_BLEED * bleed)
        r2 = (supply - Y_LEVEL) / (SECOND_TAIL / 2 * scale - SECOND_BLEED * bleed)
        return (rppd_length(r1, FIRST_RESISTOR_WIDTH, sheet, temperature),
                rppd_length(r2, SECOND_RESISTOR_WIDTH, sheet, temperature))

    def node_capacitances(self, corner, width1, width2, width_f, r1_length, r2_length):
        m1 = self.device(corner, width1, FIRST_TAIL / 2)
        m2 = self.second(corner, width2)
        mf = self.feedback(corner, width_f)
        c1 = (m1["cdd"] + m2["cgs"] + mf["cdd"] + rppd_capacitance(r1_length, FIRST_RESISTOR_WIDTH)
              + C_X_WIRE + bleeder_capacitance(FIRST_BLEED) + self.wiring[0])
        cl = (m2["cdd"] - m2["cgd"] + mf["cgg"] + rppd_capacitance(r2_length, SECOND_RESISTOR_WIDTH)
              + C_Y_LOAD + bleeder_capacitance(SECOND_BLEED) + self.wiring[1])
        return m1, m2, mf, c1, cl

    # FORWARD STAGES

    def search_forward(self, width_f, r1_length, r2_length):
        m_f = self.feedback("tt", width_f)
        c1_fixed = (m_f["cdd"] + rppd_capacitance(r1_length, FIRST_RESISTOR_WIDTH) + C_X_WIRE
                    + bleeder_capacitance(FIRST_BLEED))
        cl_fixed = (m_f["cgg"] + rppd_capacitance(r2_length, SECOND_RESISTOR_WIDTH) + C_Y_LOAD
                    + bleeder_capacitance(SECOND_BLEED))
        grid = gain_bandwidth_grid(
            WIDTHS_FIRST, WIDTHS_SECOND,
            lambda w: self.device("tt", w, FIRST_TAIL / 2),
            lambda w: self.second("tt", w),
            c1_fixed, cl_fixed)

        r1_tt, r2_tt = self.resistors("tt", r1_length, r2_length)
        r1_fast, r2_fast = self.resistors("fast_hot", r1_length, r2_length)
        omega_n = ch.omega_n_from_bandwidth(2 * math.pi * BANDWIDTH_TT, XI_TARGET)
        bandwidth = ch.noise_bandwidth(omega_n, XI_TARGET)
        four_kt = 4 * ch.BOLTZMANN * 300.15

        def noise(width1, width2):
            gm1 = self.device("tt", width1, FIRST_TAIL / 2)["gm"]
            gm2 = self.second("tt", width2)["gm"]
            density = 2 * (four_kt * 2 / gm1 + four_kt / gm2 + four_kt * SERIES_GATE)
            return math.sqrt(density * bandwidth) <= NOISE_MAX

        def offset(width1, width2):
            gm1 = self.device("tt", width1, FIRST_TAIL / 2)["gm"]
            first = self.mismatch.sigma_pair(FIRST_LENGTH, width1)
            second = self.mismatch.sigma_pair(SECOND_LENGTH, width2) / (gm1 * r1_tt)
            return math.sqrt(first ** 2 + second ** 2 + OFFSET_LATCH ** 2) <= OFFSET_TOTAL_MAX

        # The open-loop gain at fast_hot must clear the corner gain with a little loop gain
        # left over, and M1 and M2 must leave their tails the drain voltage at slow_cold.
        def gain_and_headroom(width1, width2):
            m1 = self.device("fast_hot", width1, FIRST_TAIL / 2)
            m2 = self.second("fast_hot", width2)
            r1 = parallel(r1_fast, 1 / (m1["gds"] + bleeder_conductance("fast_hot", FIRST_BLEED)))
            r2 = parallel(r2_fast, 1 / (m2["gds"] + bleeder_conductance("fast_hot", SECOND_BLEED, 1)))
            open_loop = 20 * math.log10(m1["gm"] * r1 * m2["gm"] * r2)
            vgs1 = self.device("slow_cold", width1, FIRST_TAIL / 2)["vgs"] + VGS_PAIR
            vgs2 = self.second("slow_cold", width2)["vgs"] + VGS_PAIR
            return (open_loop >= GAIN_CORNER_DB + 1.0
                    and INPUT_COMMON_MODE - vgs1 >= TAIL_DRAIN_MIN
                    and X_LEVEL - vgs2 >= TAIL_DRAIN_MIN)

        # The loop holds X near an X gain of 1, so the Miller part of M1 is taken as one Cgd.
        def input_pole(width1, width2):
            m1 = self.device("slow_cold", width1, FIRST_TAIL / 2)
            gate_resistance, gate_capacitance = GATE["slow_cold"]
            preamp_side = m1["cgs"] + 2 * m1["cgd"] + gate_capacitance + C_GP_WIRE
            time_constant = (SOURCE * (preamp_side + gate_capacitance)
                             + gate_resistance * preamp_side)
            return 1 / (2 * math.pi * time_constant) >= INPUT_POLE_MIN

        mask_noise = bound_mask(WIDTHS_FIRST, WIDTHS_SECOND, noise)
        mask_offset = bound_mask(WIDTHS_FIRST, WIDTHS_SECOND, offset)
        mask_gain = bound_mask(WIDTHS_FIRST, WIDTHS_SECOND, gain_and_headroom, input_pole)
        width1, width2, _ = best_point(WIDTHS_FIRST, WIDTHS_SECOND, grid,
                                       mask_noise & mask_offset & mask_gain)
        return width1, width2, grid, mask_noise, mask_offset, mask_gain

    # FEEDBACK

    def feedback_floor(self):
        """Narrowest Mf on the 0.5 um grid whose source clears its tail at slow_cold."""
        for width in np.arange(1.0, 20.1, 0.5):
            try:
                vgs = self.feedback("slow_cold", width)["vgs"]
            except DeviceDataError:
                continue
            if Y_LEVEL - vgs - VGS_FEEDBACK >= TAIL_DRAIN_MIN:
                return float(width)
        raise ValueError("no Mf width leaves its tail the drain voltage at slow_cold")

    # CORNERS

    def evaluate(self, corner, design):
        m1, m2, mf, c1, cl = self.node_capacitances(corner, design.width1, design.width2,
                                                    design.width_f, design.r1_length,
                                                    design.r2_length)
        r1_bar, r2_bar = self.resistors(corner, design.r1_length, design.r2_length)
        r1 = parallel(r1_bar, 1 / (m1["gds"] + mf["gds"] + bleeder_conductance(corner, FIRST_BLEED)))
        r2 = parallel(r2_bar, 1 / (m2["gds"] + bleeder_conductance(corner, SECOND_BLEED, 1)))
        gm1, gm2, gmf, cgd2 = m1["gm"], m2["gm"], mf["gm"], m2["cgd"]
        k = ch.k_topology3(r1, r2, gmf, gm2)
        gain = ch.dc_gain(gm1, gm2, k)
        x_gain = gm1 * r1 / (1 + ch.loop_gain(r1, r2, gmf, gm2))
        input_capacitance = m1["cgs"] + m1["cgd"] * (1 + x_gain)
        gate_resistance, gate_capacitance = GATE[corner]
        preamp_side = input_capacitance + gate_capacitance + C_GP_WIRE
        input_pole = 1 / (SOURCE * (preamp_side + gate_capacitance)
                          + gate_resistance * preamp_side)
        frequencies = np.logspace(8, 11.5, 700)
        two_node = ch.nodal_response(frequencies, r1, r2, gmf, gm1, gm2, c1, cl, cgd2)
        with_input = two_node / (1 + 2j * math.pi * frequencies / input_pole)
        omega_n, xi = ch.nodal_poles(r1, r2, gmf, gm2, c1, cl, cgd2)
        supply = CORNERS[corner][2]
        scale, bleed = UNIT_SCALE[corner], BLEED_SCALE[corner]
        x_level = supply - r1_bar * ((FIRST_TAIL + FEEDBACK_TAIL) / 2 * scale
                                     + DAC_CURRENT * DAC_SCALE[corner] - FIRST_BLEED * bleed)
        y_level = supply - r2_bar * (SECOND_TAIL / 2 * scale - SECOND_BLEED * bleed)
        return {
            "gain_db": 20 * math.log10(gain),
            "open_loop_db": 20 * math.log10(gm1 * gm2 * r1 * r2),
            "loop_gain": ch.loop_gain(r1, r2, gmf, gm2),
            "xi": xi,
            "xi_closed_form": ch.damping_topology3(r1, r2, gmf, gm1, gm2, c1, cl, cgd2),
            "fn": omega_n / (2 * math.pi),
            "bandwidth_two_node": ch.bandwidth_3db(frequencies, two_node),
            "bandwidth": ch.bandwidth_3db(frequencies, with_input),
            "input_pole": input_pole / (2 * math.pi),
            "k": k,
            "input_resistance": ch.input_resistance_topology3(r1, r2, gmf, gm2),
            "r1": r1, "r2": r2, "r1_bar": r1_bar, "r2_bar": r2_bar, "gm1": gm1, "gm2": gm2,
            "gmf": gmf, "c1": c1, "cl": cl, "cgd2": cgd2, "x_level": x_level, "y_level": y_level,
            "m1_source": supply - 0.3 - m1["vgs"] - VGS_PAIR,
            "m2_source": x_level - m2["vgs"] - VGS_PAIR,
            "mf_source": y_level - mf["vgs"] - VGS_FEEDBACK,
        }

    def noise(self, design):
        result = self.evaluate("tt", design)
        density = ch.input_noise_density(result["gm1"], result["gm2"], result["gmf"],
                                         result["r1"], result["r2"], series=SERIES_GATE)

        # bleeder drain noise, at X and at Y
        four_kt = 4 * ch.BOLTZMANN * 300.15
        gm_x = BLEED_GM_OVER_ID * FIRST_BLEED * BLEED_SCALE["tt"]
        gm_y = BLEED_GM_OVER_ID * SECOND_BLEED * BLEED_SCALE["tt"]
        density += 2 * four_kt * (gm_x / result["gm1"] ** 2
                                  + gm_y / (result["gm1"] * result["r1"] * result["gm2"]) ** 2)
        omega_n = 2 * math.pi * result["fn"]
        return math.sqrt(density * ch.noise_bandwidth(omega_n, result["xi"]))

    def offsets(self, design):
        result = self.evaluate("tt", design)
        first = self.mismatch.sigma_pair(FIRST_LENGTH, design.width1)
        second = self.mismatch.sigma_pair(SECOND_LENGTH, design.width2) / (result["gm1"] * result["r1"])
        return first, second

    # FLOW

    def size(self):
        """Forward widths from the search, then the widest Mf that keeps the corner gain.

        R1 and R2 are fixed by the X and Y levels. The loop gain then sets the damping, and
        with the bleeders it is high enough that the closed-loop gain follows gm1 over gmf.
        """
        r1_length, r2_length = self.headroom_lengths()
        floor = self.feedback_floor()
        width1, width2, grid, mask_noise, mask_offset, mask_gain = self.search_forward(
            floor, r1_length, r2_length)

        design = None
        for width_f in FEEDBACK_WIDTHS:
            if width_f < floor:
                continue
            trial = Design(width1, width2, float(width_f), r1_length, r2_length, 0.0, grid,
                           mask_noise, mask_offset, mask_gain)
            gains = [self.evaluate(corner, trial)["gain_db"] for corner in CORNERS]
            if min(gains) < GAIN_CORNER_DB + GAIN_MARGIN_DB:
                break
            trial.gain_target_db = gains[0]
            design = trial
        if design is None:
            raise ValueError("no Mf width meets the corner gain")
        return design
