import math
import os
from pathlib import Path

import numpy as np
import pytest

from model.netlist import Device
from model.noise import (CONTRIBUTORS, Deck, ModelError, Placed, Switching, band_weight, bands, check_resistors,
                         contributions, device_totals, fold, group_densities, place_cells, read_plots, simulate)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
HEADER = CASES / "header.spice"
RESISTORS = CASES / "resistors.spice"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
FOUR_KT_27C = 4 * 1.380649e-23 * 300.15

SILENT = ("test__res_behavioural", "r=500")
PLAIN = ("test__res_plain", "r=2k")


# HELPERS

def placed_resistor(name, kind, contributor, nets):
    model, params = kind
    return Placed((name,), contributor, Device(name, model, nets + ["0"], params), nets)


def small_deck(name, parts, extra_lines=()):
    """A current source into node out, loaded by the given resistors and lines."""
    lines = [name, f".include {HEADER}", f".include {RESISTORS}", "iin 0 out dc 0 ac 1"]
    lines += [f"{part.path[0]} out 0 0 {part.device.model} {part.device.params}" for part in parts]
    lines += list(extra_lines)
    return Deck(name, lines, [part.path[0] for part in parts], {}, ("out", "0"), "iin")


def kit_header(tmp_path, library):
    path = PDK / library / "sky130.lib.spice"
    assert path.is_file(), f"no kit library {path}"
    header = tmp_path / f"{library}_tt.spice"
    header.write_text(f"* tt of the kit's {library} library\n.lib {path} tt\n.temp 27\n")
    return header


def noise_plot(tmp_path):
    """One real .noise plot of the plain resistor with a 1 kohm ngspice resistor beside it."""
    deck = small_deck("pair", [placed_resistor("xplain", PLAIN, "rl", ["out", "0"])], ["rside out 0 1k"])
    simulate(tmp_path, deck, [1e6], {})
    return tmp_path / "pair_noise.raw"


# BANDS

def test_band_weights_fold_a_white_source_to_one():
    # both sidebands of every odd harmonic, cut at n = 400001; the tail left is (8/pi^2)/(2n), 1e-6
    harmonics = range(1, 400002, 2)
    assert sum(2 * band_weight(n) for n in harmonics) == pytest.approx(1.0, abs=2e-6)

    # the estimate stops at n = 5, which holds 93.3 % of a white source
    assert [n for n, _ in bands(2.4e9)] == [1, 1, 3, 3, 5, 5]
    assert sum(band_weight(n) for n, _ in bands(2.4e9)) == pytest.approx(8 / math.pi ** 2 * (1 + 1 / 9 + 1 / 25))
    assert [f for _, f in bands(2.4e9)][:2] == pytest.approx([2.375e9, 2.425e9])
    assert band_weight(1) == pytest.approx(0.405284735)


def test_fold_refers_weights_and_adds_the_crossings():
    sidebands = bands(2.4e9)
    quad = np.array([400.0, 4.0, 4.0, 1.0, 1.0, 0.25, 0.25])   # |H|^2 at the IF, then each sideband
    # each RF-side density shrinks with |H|^2 as the load does, so it is white under the quad
    sums = [{"rl": 3e-18, "bleed": 5e-18, "switches": 1e-19}]
    sums += [{"source": 1e-19 * q / 400, "main": 2e-19 * q / 400} for q in quad[1:]]
    switching = Switching(t_cross=10e-12, period=1 / 2.4e9, gm_sw=10e-3)
    densities, signal = fold(sums, quad, sidebands, switching, FOUR_KT_27C, lobuf=1e-17)

    white = 8 / math.pi ** 2 * (1 + 1 / 9 + 1 / 25)
    assert signal == pytest.approx(8 / math.pi ** 2 * 1e-19)
    assert densities["source"] == pytest.approx(white * 1e-19)
    assert densities["main"] == pytest.approx(white * 2e-19)
    assert densities["rl"] == 3e-18 and densities["bleed"] == 5e-18
    window = 2 * 10e-12 * 2.4e9
    assert densities["switches"] == pytest.approx(1e-19 + 2 * 8 * FOUR_KT_27C / 4 * 10e-3 * window * 400)
    assert densities["lobuf"] == pytest.approx(2 * 1e-17 * 1e-4 * window * 400)
    assert set(densities) == set(CONTRIBUTORS)


# SILENT RESISTORS

def test_behavioural_resistor_is_silent_and_gets_4ktr(tmp_path):
    checks = check_resistors(tmp_path, HEADER, RESISTORS, [SILENT, PLAIN])
    silent, plain = checks
    assert silent.silent and silent.ratio == 0
    assert not plain.silent and plain.ratio == pytest.approx(1, rel=1e-6)
    assert silent.resistance == pytest.approx(500) and plain.resistance == pytest.approx(2000)
    assert silent.four_kt == pytest.approx(FOUR_KT_27C, rel=1e-6)

    # alone, the added density is 4kTR itself
    alone = small_deck("alone", [placed_resistor("xsilent", SILENT, "re", ["out", "0"])])
    (sums,), _ = contributions(tmp_path, alone, [placed_resistor("xsilent", SILENT, "re", ["out", "0"])],
                               checks, [1e6])
    assert sums == {"re": pytest.approx(FOUR_KT_27C * 500, rel=1e-6)}

    # beside the plain one, each through the parallel 400 ohm: 4kT/R |Z|^2
    parts = [placed_resistor("xsilent", SILENT, "re", ["out", "0"]),
             placed_resistor("xplain", PLAIN, "rl", ["out", "0"])]
    (sums,), _ = contributions(tmp_path, small_deck("both", parts), parts, checks, [1e6])
    assert sums["re"] == pytest.approx(FOUR_KT_27C / 500 * 400 ** 2, rel=1e-6)
    assert sums["rl"] == pytest.approx(FOUR_KT_27C / 2000 * 400 ** 2, rel=1e-6)


def test_noisy_resistor_gets_nothing_added(tmp_path):
    checks = check_resistors(tmp_path, HEADER, RESISTORS, [PLAIN])
    parts = [placed_resistor("xplain", PLAIN, "rl", ["out", "0"])]
    (sums,), _ = contributions(tmp_path, small_deck("plain", parts), parts, checks, [1e6])
    assert sums == {"rl": pytest.approx(FOUR_KT_27C * 2000, rel=1e-6)}
    assert "iinj" not in (tmp_path / "plain" / "plain.sp").read_text()


def test_kit_fixed_width_resistor_alone_is_silent(tmp_path):
    # The kit's ngspice library takes the fixed-width device from its own model file, whose
    # resistance is an expression and so silent. The generic device stays noisy.
    header = kit_header(tmp_path, "ngspice")
    fixed, generic = check_resistors(tmp_path, header, None, [("sky130_fd_pr__res_high_po_2p85", "l=4.75"),
                                                              ("sky130_fd_pr__res_high_po", "w=2.85 l=5.4")])
    assert fixed.silent and fixed.resistance == pytest.approx(690, rel=0.03)
    assert not generic.silent and generic.ratio == pytest.approx(1, rel=1e-3)


def test_kit_fixed_width_resistor_under_the_combined_models_is_noisy(tmp_path):
    # The kit's combined library at tt, which the sign-off header includes file for file, wraps the
    # fixed-width devices around the generic one.
    header = kit_header(tmp_path, "combined")
    checks = check_resistors(tmp_path, header, None, [("sky130_fd_pr__res_high_po_2p85", "l=4.75"),
                                                      ("sky130_fd_pr__res_high_po_0p69", "l=49.04")])
    assert [check.silent for check in checks] == [False, False]
    assert [check.ratio for check in checks] == pytest.approx([1, 1], rel=1e-3)


# GROUPS

def test_schematic_devices_fall_in_their_groups():
    text = "\n".join((ROOT / "spice" / f"{cell}.spice").read_text()
                     for cell in ("lunmix_core", "lunmix_gm", "lunmix_quad", "lunmix_load", "lunmix_bias",
                                  "lunmix_lobuf"))
    groups = {".".join(part.path): part.contributor for part in place_cells(text, ["xcore", "xload", "xbias",
                                                                                   "xlobuf"])}
    expected = {"xcore.xgm.xm1": "main", "xcore.xgm.xm2": "main", "xcore.xgm.xm3": "bias",
                "xcore.xgm.xre1": "re", "xcore.xgm.xrb2": "rb", "xcore.xgm.xcin1": None,
                "xcore.xquad.xs1": "switches", "xcore.xquad.xs4": "switches",
                "xload.xrlp": "rl", "xload.xmbn": "bleed", "xload.xclp": None,
                "xbias.xmplp": "bias", "xbias.xmpbl": "bleed", "xbias.xmnbl": "bleed",
                "xlobuf.xmd10": "lobuf", "xlobuf.xrb1": "lobuf"}
    assert {path: groups[path] for path in expected} == expected
    nets = {".".join(part.path): part.nets for part in place_cells(text, ["xcore"])}
    assert nets["xcore.xgm.xre1"][:2] == ["nb", "xcore.xgm.g1"]


# ERRORS


def test_core_with_cb_on_the_pin_side_keeps_its_groups():
    # the planted Cb fault rewires the coupling, not the devices, so the noise groups must still form
    text = "\n".join((ROOT / "spice" / f"{cell}.spice").read_text()
                     for cell in ("lunmix_core", "lunmix_gm", "lunmix_quad"))
    text = text.replace("xcb1a GB1 G1", "xcb1a GB1 RFP").replace("xcb1b GB1 G1", "xcb1b GB1 RFP")
    groups = {".".join(part.path): part.contributor for part in place_cells(text, ["xcore"])}
    assert groups["xcore.xgm.xm3"] == "bias"
    assert groups["xcore.xgm.xre1"] == "re"
    assert groups["xcore.xgm.xrb1"] == "rb"
    assert groups["xcore.xgm.xcb1a"] is None

def test_missing_contributor_vector_fails(tmp_path):
    (plot,) = read_plots(noise_plot(tmp_path), 1, "pair")
    totals = device_totals(plot, "pair")
    devices = {("xplain",): ("rl", True), ("rside",): ("bleed", True)}
    assert set(group_densities(totals, devices, "pair")) == {"rl", "bleed"}
    with pytest.raises(ModelError, match="no noise vector for xmain"):
        group_densities(totals, {**devices, ("xmain",): ("main", True)}, "pair")
    with pytest.raises(ModelError, match="belongs to no device"):
        group_densities(totals, {("xplain",): ("rl", True)}, "pair")
    with pytest.raises(ModelError, match="in no group"):
        group_densities(totals, {**devices, ("rside",): (None, False)}, "pair")


def test_noise_output_that_does_not_add_up_fails(tmp_path):
    path = noise_plot(tmp_path)
    (plot,) = read_plots(path, 1, "pair")
    plot["vectors"]["onoise_rside"] = 2 * plot["vectors"]["onoise_rside"]
    with pytest.raises(ModelError, match="adds to"):
        device_totals(plot, "pair")


def test_truncated_or_garbled_noise_output_fails(tmp_path):
    path = noise_plot(tmp_path)
    text = path.read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(text.rstrip().splitlines()[:-2]) + "\n")
    with pytest.raises(ModelError, match="pair"):
        read_plots(cut, 1, "pair")
    cut.write_text(text[:-5])
    with pytest.raises(ModelError, match="cut off"):
        read_plots(cut, 1, "pair")
    number = text.split("Values:")[1].split()[1]
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace(number, number.replace("e", "x"), 1))
    with pytest.raises(ModelError, match="not a number"):
        read_plots(garbled, 1, "pair")
    with pytest.raises(ModelError, match="2 expected"):
        read_plots(path, 2, "pair")
    nan = tmp_path / "nan.raw"
    nan.write_text(text.replace(number, "nan", 1))
    with pytest.raises(ModelError, match="not finite"):
        read_plots(nan, 1, "pair")
    with pytest.raises(ModelError, match="cannot read"):
        read_plots(tmp_path / "absent.raw", 1, "pair")


def test_failed_deck_fails(tmp_path):
    deck = small_deck("broken", [placed_resistor("xplain", PLAIN, "rl", ["out", "0"])], ["rbad out"])
    with pytest.raises(ModelError, match="ngspice failed on deck broken: .*rbad out"):
        simulate(tmp_path, deck, [1e6], {})
    deck = small_deck("unknown", [placed_resistor("xplain", PLAIN, "rl", ["out", "0"])], ["xbad out 0 no_such_cell"])
    with pytest.raises(ModelError, match="ngspice failed on deck unknown"):
        simulate(tmp_path, deck, [1e6], {})


def test_switching_figures_are_checked(tmp_path):
    from model.noise import noise_figure
    with pytest.raises(ModelError, match="t_cross"):
        noise_figure(tmp_path, HEADER, RESISTORS, "hl", Switching(t_cross=0, period=1 / 2.4e9, gm_sw=12e-3))
    with pytest.raises(ModelError, match="whole LO period"):
        noise_figure(tmp_path, HEADER, RESISTORS, "hl", Switching(t_cross=1e-9, period=1 / 2.4e9, gm_sw=12e-3))
    with pytest.raises(ModelError, match="mode"):
        noise_figure(tmp_path, HEADER, RESISTORS, "xx", Switching(t_cross=8e-12, period=1 / 2.4e9, gm_sw=12e-3))
