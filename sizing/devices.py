from dataclasses import dataclass

# Repeated instances are named after the entry with a suffix _1 to _count
# (bg_core.XQ2 with count 8 is XQ2_1 to XQ2_8). An entry with count 1 is the
# instance itself.


@dataclass(frozen=True)
class Mos:
    name: str  # block.instance
    flavour: str
    length: float  # um
    current: float  # A, summed over the repeated instances
    gm_id: float  # 1/V
    reason: str
    vsb: float = 0.0
    count: int = 1
    vds: float = 0.6  # column of the table to size from


@dataclass(frozen=True)
class Fixed:
    name: str
    flavour: str
    width: float  # um, each instance
    length: float  # um
    reason: str
    count: int = 1
    current: float = None  # A, summed over the instances, to report gm/ID and VGS


@dataclass(frozen=True)
class Pnp:
    name: str
    reason: str
    count: int = 1
    flavour: str = "pnp_05v5_W3p40L3p40"


@dataclass(frozen=True)
class CoreResistor:
    name: str
    role: str  # "R3" or "R4"
    reason: str
    flavour: str = "res_high_po"


# CORE OPERATING POINT
BRANCH_CURRENT = 4e-6  # A, I in legs 1 to 3
AREA_RATIO = 8
DESIGN_TEMPERATURE = 27.0  # C
SEGMENT_WIDTH = 2.85  # um, res_high_po unit segment as drawn, four times the area of w 1.41 for the spread
R3_SEGMENTS = 5
R4_SEGMENTS = 50  # the ideal-core derivation gives 48, the tempco bench on transistors puts the peak near 40 C at 50
MAIN_WIDTH = 778.32  # um, mirror master and legs 1 and 3 at L 8
CASCODE_WIDTH = 129.72  # um, legs 1 and 2 cascodes at L 2, W/L 65
LEG3_CASCODE_WIDTH = 518.88  # um, leg 3 cascode at L 8, W/L 65
CASCODE_BIAS_WIDTH = 40.0  # um, XMPB at L 8
FINGER_LIMIT = 100.0  # um, a gm/ID-sized instance wider than this gets a note to split it
LEG_ASYMMETRY = 1.03  # leg 2 and MNb over leg 1 and MNa, returns the pnp base-current difference
TRIM_SEGMENT_LENGTH = 22.35  # um, the unit segment that bg_core draws, shared by bg_core_trim and bg_trim

UNIT = BRANCH_CURRENT / 4  # 1 uA
SWITCH = "power-down switch, off in operation, long enough to keep leakage in the pA range"
MAINS = "W/L 97 at L 8, 6230 um2 for the spread"

DEVICES = [
    # BG_MIRROR
    Fixed("bg_mirror.XMH", "pfet_01v8_hvt", 20.0, 0.35,
          "header, opens VM in power-down against the lvt mirror leakage, 16 mV drop at ff_hot_low"),
    Fixed("bg_mirror.XMP0", "pfet_01v8_lvt", MAIN_WIDTH, 8.0, f"diode master, {MAINS}, lvt for PG headroom at ss_cold",
          current=BRANCH_CURRENT),
    Fixed("bg_mirror.XMP1", "pfet_01v8_lvt", MAIN_WIDTH, 8.0, "leg 1 to D1, size of the master",
          current=BRANCH_CURRENT),
    Fixed("bg_mirror.XMP2", "pfet_01v8_lvt", LEG_ASYMMETRY * MAIN_WIDTH, 8.0, "leg 2 to D2, 3 % wider than leg 1",
          current=LEG_ASYMMETRY * BRANCH_CURRENT),
    Fixed("bg_mirror.XMP3", "pfet_01v8_lvt", MAIN_WIDTH, 8.0, "leg 3 into R4 and Q3, size of the master",
          current=BRANCH_CURRENT),
    Fixed("bg_mirror.XMP4", "pfet_01v8_lvt", MAIN_WIDTH / 4, 8.0, "leg 4, buffer bias IB, a quarter of leg 1",
          current=UNIT),
    Fixed("bg_mirror.XMC1", "pfet_01v8_lvt", CASCODE_WIDTH, 2.0,
          "leg 1 cascode, W/L 65, L 2 keeps the X1 pole above the core crossover",
          current=BRANCH_CURRENT),
    Fixed("bg_mirror.XMC2", "pfet_01v8_lvt", LEG_ASYMMETRY * CASCODE_WIDTH, 2.0, "leg 2 cascode, leg 1 ratio",
          current=LEG_ASYMMETRY * BRANCH_CURRENT),
    Fixed("bg_mirror.XMC3", "pfet_01v8_lvt", LEG3_CASCODE_WIDTH, 8.0,
          "leg 3 cascode, L 8 because only the leg 3 conductance reaches VR", current=BRANCH_CURRENT),
    Fixed("bg_mirror.XMPB", "pfet_01v8_lvt", CASCODE_BIAS_WIDTH, 8.0,
          "cascode bias diode, W/L 5 at 2 uA leaves about 0.2 V across the mains at ff_hot_low", current=2 * UNIT),
    Mos("bg_mirror.XMNB", "nfet_01v8", 4.0, 2 * UNIT, 14.1, "cascode bias sink, copy of the sink bias"),
    Fixed("bg_mirror.XMPQ", "pfet_01v8_lvt", CASCODE_BIAS_WIDTH / 4, 8.0,
          "PC release sense, a quarter of XMPB against the 0.25 uA of MNq"),
    Fixed("bg_mirror.XMNQ", "nfet_01v8", 1.0, 8.0, "PC release reference, 0.25 uA, W/L an eighth of the sink master"),
    Fixed("bg_mirror.XMPZ", "pfet_01v8_lvt", 5.0, 0.5,
          "PC pull-down after a supply ramp, lvt because a regular pfet has 1.1 V of Vth at ss_cold"),
    Fixed("bg_mirror.XMPD", "pfet_01v8", 1.0, 1.0, SWITCH),
    Fixed("bg_mirror.XMRD", "nfet_01v8", 1.0, 1.0, SWITCH),
    Fixed("bg_mirror.XMNPC", "nfet_01v8", 1.0, 1.0, SWITCH),
    Fixed("bg_mirror.XMNPG", "nfet_01v8", 1.0, 1.0, "holds PG on VM in power-down once VM has fallen"),

    # BG_SENSE
    Mos("bg_sense.XMNA", "nfet_01v8_lvt", 4.0, BRANCH_CURRENT, 24.5,
        "diode on D1, isolated p-well, weak inversion keeps D1 low at ss_cold, 650 um2 for the spread"),
    Mos("bg_sense.XMNB", "nfet_01v8_lvt", 4.0, LEG_ASYMMETRY * BRANCH_CURRENT, 24.5,
        "gate on D1, density of MNa at the leg 2 current"),
    Mos("bg_sense.XMNR", "nfet_01v8_lvt", 4.0, UNIT, 24.5, "follower D1 to S, density of MNa so S copies VA"),
    Fixed("bg_sense.XMPS", "pfet_01v8_lvt", MAIN_WIDTH / 2, 8.0, "sink bias leg, half of leg 1", current=2 * UNIT),
    Mos("bg_sense.XMND", "nfet_01v8", 4.0, 2 * UNIT, 14.1, "sink bias diode"),
    Fixed("bg_sense.XMNS", "nfet_01v8", 1.5 * 3.99, 4.0, "S sink, MNr plus MNc, 1.5 times the sink bias diode",
          current=3 * UNIT),
    Fixed("bg_sense.XMK", "nfet_01v8_lvt", 1.0, 1.0, "D2 clamp, body on D1, off within 0.3 V of balance"),
    Fixed("bg_sense.XMDA", "nfet_01v8", 1.0, 1.0, SWITCH),
    Fixed("bg_sense.XMDB", "nfet_01v8", 1.0, 1.0, SWITCH),

    # BG_AMP
    Mos("bg_amp.XMNC", "nfet_01v8_lvt", 4.0, 2 * UNIT, 24.5,
        "gain stage, source on S, density of MNa so D2 sits level with D1"),
    Fixed("bg_amp.XMPC", "pfet_01v8_lvt", MAIN_WIDTH / 2, 8.0, "gain stage load, half of leg 1, sets the slew of Y",
          current=2 * UNIT),
    Mos("bg_amp.XMNF", "nfet_01v8", 1.0, BRANCH_CURRENT, 16.7, "follower Y to PG, carries the MP0 current"),
    Fixed("bg_amp.XMDY", "nfet_01v8", 1.0, 1.0, SWITCH),
    Fixed("bg_amp.XRZ", "res_high_po", 1.0, 1600.0, "520 kohm, puts the zero with Cc near 190 kHz against the PG pole"),
    Fixed("bg_amp.XRF", "res_high_po", 1.0, 250.0, "82 kohm, keeps MNc saturated at ff_cold_highr"),

    # BG_STARTUP
    Fixed("bg_startup.XMU", "pfet_01v8", 0.42, 20.0, "weak pull-up, about 0.4 uA, kicks below a fifth of the core current"),
    Mos("bg_startup.XMNK", "nfet_01v8", 4.0, 2 * UNIT, 14.1, "copy of the sink bias, outruns the pull-up"),
    Fixed("bg_startup.XMNP", "nfet_01v8", 1.0, 1.0, SWITCH),
    Fixed("bg_startup.XMNS", "nfet_01v8", 2.0, 1.0, "kick sink on PG, 17 to 24 uA with its degeneration"),
    Fixed("bg_startup.XRK", "res_high_po", 1.0, 35.87, "35 kohm in three segments, kick degeneration", count=3),

    # BG_BUFFER
    Mos("bg_buffer.XM1", "nfet_01v8", 1.41, 2 * UNIT, 23.5, "input pair, 76 um2 for the offset spread"),
    Mos("bg_buffer.XM2", "nfet_01v8", 1.41, 2 * UNIT, 23.5, "input pair"),
    Mos("bg_buffer.XM3", "pfet_01v8_lvt", 3.0, 2 * UNIT, 11.2, "mirror load, low gm/ID because of lvt mismatch"),
    Mos("bg_buffer.XM4", "pfet_01v8_lvt", 3.0, 2 * UNIT, 11.2, "mirror load"),
    Mos("bg_buffer.XM5", "pfet_01v8_lvt", 1.0, 20 * UNIT, 11.7, "output device, load current per square"),
    Fixed("bg_buffer.XM6", "pfet_01v8", 60.0, 1.0, "header, opens the lvt output device in power-down"),
    Mos("bg_buffer.XM7", "nfet_01v8", 2.0, UNIT, 17.1, "bias diode on IB"),
    Mos("bg_buffer.XM8", "nfet_01v8", 2.0, 4 * UNIT, 17.1, "tail, four units", count=4),
    Mos("bg_buffer.XM9", "nfet_01v8", 2.0, 8 * UNIT, 17.1, "output sink, eight units", count=8),
    Fixed("bg_buffer.XM10", "pfet_01v8", 1.0, 1.0, SWITCH),
    Fixed("bg_buffer.XM11", "nfet_01v8", 1.0, 1.0, SWITCH),
    Fixed("bg_buffer.XM12", "nfet_01v8", 2.0, 1.0, "grounds OUT in about 0.2 us"),
    Fixed("bg_buffer.XR1", "res_high_po", 0.35, 26.0, "27 kohm, zero near the 6 MHz crossover at tt"),

    # BG_PDCTL
    Fixed("bg_pdctl.XM1", "pfet_01v8", 1.0, 1.0, "first inverter, L 1 for leakage"),
    Fixed("bg_pdctl.XM2", "nfet_01v8", 1.0, 1.0, "first inverter"),
    Fixed("bg_pdctl.XM3", "pfet_01v8", 2.0, 1.0, "second inverter, drives the buffer header gate"),
    Fixed("bg_pdctl.XM4", "nfet_01v8", 1.0, 1.0, "second inverter"),

    # BG_CORE
    Pnp("bg_core.XQ1", "unit pnp at VA"),
    Pnp("bg_core.XQ2", "area ratio 8, one instance a unit", count=AREA_RATIO),
    Pnp("bg_core.XQ3", "unit pnp under R4"),
    CoreResistor("bg_core.XR3", "R3", "I = VT ln 8 / R3 at 27 C"),
    CoreResistor("bg_core.XR4", "R4", "R4/R3 from the tempco bench, ideal-core ratio printed below"),

    # BG_CORE_TRIM
    Pnp("bg_core_trim.XQ1", "unit pnp at VA"),
    Pnp("bg_core_trim.XQ2", "area ratio 8, one instance a unit", count=AREA_RATIO),
    Pnp("bg_core_trim.XQ3", "unit pnp under R4"),
    Fixed("bg_core_trim.XR3", "res_high_po", SEGMENT_WIDTH, TRIM_SEGMENT_LENGTH,
          "six segments, 3.3 uA, so every leg gives back a sixth", count=6),
    Fixed("bg_core_trim.XR4T", "res_high_po", SEGMENT_WIDTH, TRIM_SEGMENT_LENGTH,
          "top section, spanned by the tap string, 0.45 mV a code at the core", count=7),
    Fixed("bg_core_trim.XR4B", "res_high_po", SEGMENT_WIDTH, TRIM_SEGMENT_LENGTH,
          "rest of R4, puts the zero-tempco tap at the middle code", count=54),

    # BG_CURV
    Fixed("bg_curv.XMPP", "pfet_01v8_lvt", MAIN_WIDTH / 16, 8.0, "PTAT copy, I1/16, density of the leg mains"),
    Fixed("bg_curv.XMNP", "nfet_01v8_lvt", 8.0, 4.0, "diode on QP, weak inversion at 0.2 uA"),
    Fixed("bg_curv.XMN1", "nfet_01v8_lvt", 8.0, 4.0, "follower to RX, matched to MNp"),
    Fixed("bg_curv.XMP1", "pfet_01v8_lvt", 24.0, 6.0, "mirror master, W/L 4 keeps MN1 saturated at ss, low R, cold"),
    Fixed("bg_curv.XMP2", "pfet_01v8_lvt", 24.0, 6.0, "four copies of XMP1 into QC", count=4),
    Fixed("bg_curv.XMC2", "pfet_01v8_lvt", 16.0, 1.0, "cascode of each copy, short for little gate on PC", count=4),
    Fixed("bg_curv.XMPB", "pfet_01v8_lvt", 1.0, 8.0, "cascode bias diode, 0.17 V across the copies at ss, low R, cold"),
    Fixed("bg_curv.XMNB", "nfet_01v8", 1.0, 8.0, "cascode bias sink, 0.25 uA, W/L an eighth of the sink master"),
    Fixed("bg_curv.XMNC", "nfet_01v8_lvt", 64.0, 4.0, "diode on QC, weak inversion at 3.2 uA"),
    Fixed("bg_curv.XMN2", "nfet_01v8_lvt", 8.0, 4.0, "follower to RC, sinks the branch current from VRT"),
    Fixed("bg_curv.XMDP", "nfet_01v8", 1.0, 1.0, SWITCH),
    Fixed("bg_curv.XMDC", "nfet_01v8", 1.0, 1.0, SWITCH),
    Fixed("bg_curv.XRX", "res_high_po", 0.35, 900.0, "0.84 Mohm, 0.8 uA of CTAT current at 27 C"),
    Fixed("bg_curv.XRC", "res_high_po", 1.0, 200.0, "65 kohm, sets the factor of the VT ln(T/T0) term"),
    Pnp("bg_curv.XQP", "unit pnp at the PTAT copy and the branch current"),
    Pnp("bg_curv.XQC", "unit pnp at the CTAT current, matched to XQP"),

    # BG_TRIM
    Fixed("bg_trim.XRS", "res_high_po", SEGMENT_WIDTH, TRIM_SEGMENT_LENGTH,
          "tap string, the unit segment of bg_core_trim, 0.19 uA beside the top section", count=128),
    Fixed("bg_trim.XS", "pfet_01v8", 1.0, 0.15, "tree switch, carries no DC current, n-well on VDD",
          count=254),
    Fixed("bg_trim.XIP", "pfet_01v8", 1.0, 1.0, "complement inverter, L 1 for leakage", count=7),
    Fixed("bg_trim.XIN", "nfet_01v8", 1.0, 1.0, "complement inverter, L 1 for leakage", count=7),

    # BG_DIVIDER
    Fixed("bg_divider.XRT", "res_high_po", 0.35, 215.0, "upper arm, one unit of 200 kohm, gain 15/14"),
    Fixed("bg_divider.XRB", "res_high_po", 0.35, 215.0, "lower arm, fourteen units, 3 Mohm in all", count=14),
]
