"""Parasitic capacitances of a MOS transistor by the formulas of Table 2.2.2 of the reference text."""

import math
from dataclasses import dataclass

# Permittivities and charge, in farads per metre and coulombs
EPSILON_0 = 8.8541878128e-12
EPSILON_SILICON = 11.7 * EPSILON_0
ELECTRON_CHARGE = 1.602176634e-19

# Oxide permittivity as the text uses it: 0.00345 F/m2 over 10 nm of oxide
EPSILON_OXIDE = 3.45e-11

# Share of PB a junction may be forward-biased before SPICE leaves the depletion formula (its default FC)
FORWARD_COEFFICIENT = 0.5

# Gate capacitance over C0 by region, as Table 2.2.2 gives it
GATE_SHARES = {
    "off": (0.0, 0.0),
    "linear": (0.5, 0.5),
    "saturation": (2.0 / 3.0, 0.0),
}

# Level 3 cards of the 0.6 um process, in SPICE card units (NSUB per cm3, NFS per cm2, UO in cm2/V s)
TEXTBOOK_LEVEL3 = {
    "cmosn": {
        "type": "nmos", "level": 3, "phi": 0.7, "tox": 10e-9, "xj": 0.2e-6, "tpg": 1, "vto": 0.65,
        "delta": 0.7, "ld": 5e-8, "kp": 2e-4, "uo": 550, "theta": 0.27, "rsh": 2, "gamma": 0.6,
        "nsub": 1.4e17, "nfs": 6e11, "vmax": 2e5, "eta": 3.7e-2, "kappa": 2.9e-2, "cgdo": 3e-10,
        "cgso": 3e-10, "cgbo": 4e-10, "cj": 5.6e-4, "mj": 0.56, "cjsw": 5e-11, "mjsw": 0.52, "pb": 1.0,
    },
    "cmosp": {
        "type": "pmos", "level": 3, "phi": 0.7, "tox": 10e-9, "xj": 0.2e-6, "tpg": -1, "vto": -0.92,
        "delta": 0.29, "ld": 3.5e-8, "kp": 4.9e-5, "uo": 135, "theta": 0.18, "rsh": 2, "gamma": 0.47,
        "nsub": 8.5e16, "nfs": 6.5e11, "vmax": 2.5e5, "eta": 2.45e-2, "kappa": 7.96, "cgdo": 2.4e-10,
        "cgso": 2.4e-10, "cgbo": 3.8e-10, "cj": 9.3e-4, "mj": 0.47, "cjsw": 2.9e-10, "mjsw": 0.505, "pb": 1.0,
    },
}

# Where each card comes from, and how the garbled conversion was read
TEXTBOOK_CHOICES = (
    "The NMOS card cmosn is the one printed again under Table 2.2.2, because the conversion of Table 2.1.1 "
    "garbles three of its names or values there: VTD stands for VTO, VO for UO, and 2.9E-0.2 for 2.9E-02.",
    "The PMOS card cmosp is the one of Table 2.1.1, the only one the text prints. VO is read as UO, as on the "
    "NMOS card, and +TPG=-1 as TPG=-1, the + being a continuation mark.",
    "XJ is 0.2 um on both cards, where the conversion prints 0.2 and a lone micro sign.",
)


class FormulaError(ValueError):
    """An input lies outside the domain of a capacitance formula."""


@dataclass(frozen=True)
class Transistor:
    """Drawn size of one device: width and length in metres, areas in square metres, perimeters in metres."""
    name: str
    model: str
    width: float
    length: float
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float


# Devices of the inverter of Figure 2.1.3, sized as Section 2.2.1 gives them
TEXTBOOK_INVERTER = (
    Transistor("m1", "cmosn", 6e-6, 0.6e-6, 7.2e-12, 7.2e-12, 8.4e-6, 8.4e-6),
    Transistor("m2", "cmosp", 12e-6, 0.6e-6, 14.4e-12, 14.4e-12, 14.4e-6, 14.4e-6),
)
TEXTBOOK_VDD = 3.0


@dataclass(frozen=True)
class Junction:
    """Bottom and sidewall parts of one junction capacitance, in farads."""
    bottom: float
    sidewall: float

    @property
    def total(self) -> float:
        return self.bottom + self.sidewall


def positive(name: str, value: float) -> float:
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise FormulaError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def not_negative(name: str, value: float) -> float:
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
        raise FormulaError(f"{name} must be zero or more, not {value!r}")
    return float(value)


def junction(area: float, perimeter: float, reverse_voltage: float, model: dict) -> Junction:
    """Area and sidewall capacitance of a junction, each falling with the reverse bias."""
    not_negative("junction area", area)
    not_negative("junction perimeter", perimeter)
    built_in = positive("PB", model["pb"])

    # Refuse a forward bias past FC PB, where SPICE itself leaves the depletion formula
    if not (isinstance(reverse_voltage, (int, float)) and math.isfinite(reverse_voltage)):
        raise FormulaError(f"junction bias must be a number, not {reverse_voltage!r}")
    if reverse_voltage < -FORWARD_COEFFICIENT * built_in:
        raise FormulaError(f"junction forward-biased by {-reverse_voltage:g} V, past FC PB = "
                           f"{FORWARD_COEFFICIENT * built_in:g} V, where the depletion formula does not hold")
    factor = 1.0 + reverse_voltage / built_in
    return Junction(area * model["cj"] * factor ** -model["mj"],
                    perimeter * model["cjsw"] * factor ** -model["mjsw"])


def effective_length(device: Transistor, model: dict) -> float:
    positive("width", device.width)
    length = positive("length", device.length) - 2.0 * not_negative("LD", model["ld"])
    return positive("effective length L - 2 LD", length)


def overlap(device: Transistor, model: dict) -> dict[str, float]:
    """Gate-source and gate-drain overlap over the width, gate-bulk overlap over the effective length."""
    length = effective_length(device, model)
    return {"cgsov": device.width * model["cgso"], "cgdov": device.width * model["cgdo"],
            "cgbov": length * model["cgbo"]}


def oxide_capacitance(device: Transistor, model: dict) -> float:
    """C0, the oxide capacitance of the effective channel."""
    length = effective_length(device, model)
    return device.width * length * EPSILON_OXIDE / positive("TOX", model["tox"])


def depletion_capacitance(device: Transistor, model: dict) -> float:
    """Depletion capacitance of the channel area at a surface potential of PHI."""
    length = effective_length(device, model)
    doping = positive("NSUB", model["nsub"]) * 1e6
    return device.width * length * math.sqrt(ELECTRON_CHARGE * EPSILON_SILICON * doping
                                             / (2.0 * positive("PHI", model["phi"])))


def region(vgs: float, vds: float, threshold: float, polarity: int) -> str:
    """Name the operating region from terminal voltages, for either polarity."""
    if polarity not in (1, -1):
        raise FormulaError(f"polarity must be 1 or -1, not {polarity!r}")
    overdrive = polarity * (vgs - threshold)
    if overdrive <= 0:
        return "off"
    return "saturation" if polarity * vds >= overdrive else "linear"


def gate(device: Transistor, model: dict, operating_region: str) -> dict[str, float]:
    """Gate-source, gate-drain and gate-bulk capacitance of the channel in one region, overlaps apart."""
    if operating_region not in GATE_SHARES:
        raise FormulaError(f"unknown region {operating_region!r}; known: {', '.join(GATE_SHARES)}")
    c0 = oxide_capacitance(device, model)
    source_share, drain_share = GATE_SHARES[operating_region]

    # Put the oxide in series with the depletion layer when no channel forms
    cgb = 0.0
    if operating_region == "off":
        depletion = depletion_capacitance(device, model)
        cgb = c0 * depletion / (c0 + depletion)
    return {"c0": c0, "cgs": source_share * c0, "cgd": drain_share * c0, "cgb": cgb}


def capacitances(device: Transistor, model: dict, vgs: float, vds: float, vbs: float, threshold: float) -> dict:
    """Every capacitance of Table 2.2.2 for one device at one bias; voltages as the device sees them."""
    polarity = 1 if model["type"] == "nmos" else -1

    # Reverse bias of each junction, counted positive for either polarity
    drain = junction(device.drain_area, device.drain_perimeter, polarity * (vds - vbs), model)
    source = junction(device.source_area, device.source_perimeter, -polarity * vbs, model)
    operating_region = region(vgs, vds, threshold, polarity)
    return {
        "region": operating_region,
        "cbdj": drain.bottom, "cbdsw": drain.sidewall, "cbd": drain.total,
        "cbsj": source.bottom, "cbssw": source.sidewall, "cbs": source.total,
        **overlap(device, model),
        **gate(device, model, operating_region),
    }


def model_card(name: str, model: dict) -> str:
    """Write one parameter set as an ngspice .model line."""
    values = " ".join(f"{key}={value:g}" for key, value in model.items() if key != "type")
    return f".model {name} {model['type']} {values}"
