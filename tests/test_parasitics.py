"""Parasitic-capacitance formulas against the hand calculation of Table 2.2.2 for transistor m1."""

import dataclasses
import math
from functools import partial

import pytest

from impedance_audit.parasitics import (TEXTBOOK_INVERTER, TEXTBOOK_LEVEL3, FormulaError, capacitances,
                                        depletion_capacitance, gate, junction, model_card, overlap,
                                        oxide_capacitance, region)

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

NMOS = TEXTBOOK_LEVEL3["cmosn"]
PMOS = TEXTBOOK_LEVEL3["cmosp"]
M1, M2 = TEXTBOOK_INVERTER

# Relative step just past a limit
NUDGE = 1e-9

# m1 at the bias of Table 2.2.2: VGS = 0 V, VDS = 3 V, VSB = 0 V
M1_TABLE = capacitances(M1, NMOS, vgs=0.0, vds=3.0, vbs=0.0, threshold=0.414)


def test_cbd_at_three_volts_is_2_06_femtofarads():
    # AD = 7.2 um2 and PD = 8.4 um at VDB = 3 V
    drain = junction(7.2e-12, 8.4e-6, 3.0, NMOS)
    assert drain.total == approx(2.06e-15, rel=5e-3)
    assert M1_TABLE["cbd"] == approx(drain.total, rel=1e-12)


@pytest.mark.parametrize("name, printed", [
    ("cbdj", 1.8550983e-15),
    ("cbdsw", 2.0425754e-16),
    ("cbd", 1.855e-15 + 2.04e-16),
    ("cbsj", 4.032e-15),
    ("cbssw", 4.2e-16),
    ("cbs", 4.452e-15),
    ("cgdov", 1.8e-15),
    ("cgbov", 2e-16),
    ("c0", 1.035e-14),
])
def test_rows_of_table_2_2_2_for_m1(name, printed):
    # Each row as the text works it out, to the digits it prints
    digits = len(f"{printed:e}".split("e")[0].replace(".", "").rstrip("0"))
    assert M1_TABLE[name] == approx(printed, rel=10 ** (1 - digits))


def test_cgsov_uses_the_computed_value_not_the_printed_one():
    # Table 2.2.2 prints 1.8e-16 for CGSOV; its own product 6 um x 3e-10 F/m is 1.8e-15, as Table 2.2.1 prints
    assert M1_TABLE["cgsov"] == approx(6e-6 * 3e-10, rel=1e-12)
    assert M1_TABLE["cgsov"] != approx(1.8e-16, rel=0.5)


def test_channel_rows_of_m1_are_zero_when_off():
    assert M1_TABLE["region"] == "off"
    assert (M1_TABLE["cgs"], M1_TABLE["cgd"]) == (0.0, 0.0)


def test_linear_and_saturation_shares_use_computed_values():
    # Section 2.2.3 prints 5.18e-16 for 0.5 C0 and 6.9e-16 for 2/3 C0; with C0 = 1.035e-14 they are 5.18e-15 and 6.9e-15
    linear = gate(M1, NMOS, "linear")
    saturation = gate(M1, NMOS, "saturation")
    assert linear["cgs"] == approx(5.175e-15, rel=1e-9) and linear["cgd"] == approx(5.175e-15, rel=1e-9)
    assert saturation["cgs"] == approx(6.9e-15, rel=1e-9) and saturation["cgd"] == 0.0
    assert linear["cgb"] == saturation["cgb"] == 0.0


def test_cgb_when_off_is_oxide_in_series_with_depletion():
    # Depletion under 1.4e17 per cm3 at 0.7 V: sqrt(q e_si N / (2 PHI)) over 6 um x 0.5 um
    depletion = depletion_capacitance(M1, NMOS)
    assert depletion == approx(6e-6 * 0.5e-6 * math.sqrt(1.602176634e-19 * 11.7 * 8.8541878128e-12 * 1.4e23 / 1.4),
                               rel=1e-12)
    c0 = oxide_capacitance(M1, NMOS)
    assert M1_TABLE["cgb"] == approx(c0 * depletion / (c0 + depletion), rel=1e-12)


def test_pmos_m2_overlap_and_linear_gate_match_table_2_2_1():
    # m2 at VGS = -3 V and VDS = 0: linear, with 0.5 C0 on source and drain
    m2 = capacitances(M2, PMOS, vgs=-3.0, vds=0.0, vbs=0.0, threshold=-0.896)
    assert m2["region"] == "linear"
    assert m2["cgsov"] == approx(2.88e-15, rel=1e-9) and m2["cgbov"] == approx(2.014e-16, rel=1e-9)
    assert m2["cgs"] == approx(1.097e-14, rel=1e-3)
    assert m2["cbd"] == m2["cbs"] == approx(14.4e-12 * 9.3e-4 + 14.4e-6 * 2.9e-10, rel=1e-12)


def test_drain_and_source_differ_under_bias():
    # A swap of drain and source shows: the drain sees 3 V of reverse bias, the source none
    assert M1_TABLE["cbd"] < 0.5 * M1_TABLE["cbs"]


# Domains


def test_junction_at_zero_bias():
    assert junction(1e-12, 1e-6, 0.0, NMOS).total == approx(1e-12 * 5.6e-4 + 1e-6 * 5e-11, rel=1e-12)


def test_junction_forward_biased_just_past_fc_pb_fails():
    # SPICE keeps the depletion formula up to FC PB = 0.5 V of forward bias, and no further
    edge = junction(1e-12, 0.0, -0.5, NMOS)
    assert edge.bottom == approx(1e-12 * 5.6e-4 * 0.5 ** -0.56, rel=1e-12)
    with pytest.raises(FormulaError, match="forward-biased by 0.5 V, past FC PB"):
        junction(1e-12, 0.0, -0.5 * (1 + NUDGE), NMOS)
    with pytest.raises(FormulaError, match="junction bias must be a number"):
        junction(1e-12, 0.0, math.nan, NMOS)


@pytest.mark.parametrize("field, value, message", [
    ("width", -NUDGE * 1e-6, "width must be a positive number"),
    ("width", 0.0, "width must be a positive number"),
    ("length", 2 * 5e-8, "effective length"),
    ("length", -1e-6, "length must be a positive number"),
    ("drain_area", -1e-15, "junction area"),
    ("drain_perimeter", math.nan, "junction perimeter"),
])
def test_device_outside_the_domain_fails(field, value, message):
    device = dataclasses.replace(M1, **{field: value})
    with pytest.raises(FormulaError, match=message):
        capacitances(device, NMOS, vgs=0.0, vds=3.0, vbs=0.0, threshold=0.414)


def test_length_just_above_twice_ld_passes():
    device = dataclasses.replace(M1, length=2 * 5e-8 * (1 + 1e-6))
    assert overlap(device, NMOS)["cgbov"] > 0


@pytest.mark.parametrize("model, message", [({**NMOS, "tox": 0.0}, "TOX"), ({**NMOS, "pb": -1.0}, "PB"),
                                            ({**NMOS, "nsub": math.inf}, "NSUB")])
def test_garbled_model_fails(model, message):
    with pytest.raises(FormulaError, match=message):
        capacitances(M1, model, vgs=0.0, vds=3.0, vbs=0.0, threshold=0.414)


@pytest.mark.parametrize("vgs, vds, threshold, expected", [
    (0.5, 3.0, 0.5, "off"), (0.5 + NUDGE, 3.0, 0.5, "saturation"), (1.0, 0.5, 0.5, "saturation"),
    (1.0, 0.5 - NUDGE, 0.5, "linear"), (-0.5, -3.0, -0.5, "off"), (-1.0, -0.5, -0.5, "saturation"),
    (-1.0, -0.5 + NUDGE, -0.5, "linear"),
])
def test_region_at_its_edges(vgs, vds, threshold, expected):
    assert region(vgs, vds, threshold, 1 if threshold > 0 else -1) == expected


def test_unknown_region_fails():
    with pytest.raises(FormulaError, match="unknown region"):
        gate(M1, NMOS, "accumulation")


def test_model_card_names_every_parameter():
    card = model_card("cmosn", NMOS)
    assert card.startswith(".model cmosn nmos level=3 ")
    assert "vto=0.65" in card and "uo=550" in card and "kappa=0.029" in card and "nsub=1.4e+17" in card
    assert card.count("=") == len(NMOS) - 1
