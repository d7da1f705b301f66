"""Tests of the model benches' parameters, code figures and runs."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))

import model_params  # noqa: E402
import model_sim  # noqa: E402
import spice_deck  # noqa: E402

LSB = 1.6 / 1024


def bench_figures(**changes):
    figures = {"residue_gain": 2.0, "ref_level_v": 0.8, "ota_gain_db": 80.0, "zero_residue_mv": 6.25,
               "threshold_mv": 190.0,
               "threshold_neg_mv": -185.0, "offset16_lsb": 3.875, "offset0_lsb": -4.125,
               "noise_track_uv": 200.0, "noise_residue_uv": 300.0, "track_switch_ns": 0.5}
    figures.update(changes)
    return figures


def quantize(value):
    """Ideal code of the 1.5-bit algorithm: (round(2 vin / LSB) + 1024) >> 1."""
    return min(max((math.floor(2 * value / LSB + 0.5) + 1024) >> 1, 0), 1023)


def test_header_moves_to_27c_and_1v8():
    text = model_params.at_27c((CASES / "header_ss.spice").read_text())
    print(text)
    assert ".temp 27" in text and ".param vdd=1.8" in text and ".param vddd=1.8" in text
    assert "-20" not in text.split("\n", 1)[1] and "1.7" not in text.split("\n", 1)[1]
    assert "corners/ss.spice" in text and "res_high__cap_high" in text


def test_garbled_header_fails():
    with pytest.raises(spice_deck.DeckError):
        model_params.at_27c((CASES / "header_garbled.spice").read_text())


def test_parameters_known_answer():
    args = model_params.plusargs(bench_figures())
    # a one-cycle residue of 4 LSB at a zero input is 1 LSB of OTA offset; a step of 0.5 LSB
    assert args["ota_offset"] == pytest.approx(LSB, rel=1e-9)
    assert args["trim_step_lsb"] == pytest.approx(0.5, rel=1e-9)
    # a gain of exactly two leaves minus the finite-gain part to the excess
    assert args["gain_excess"] == pytest.approx(-(3.5 + 0.075) / 1e4, rel=1e-9)
    assert args["threshold_high"] == pytest.approx(0.19) and args["threshold_low"] == pytest.approx(-0.185)
    assert args["noise_input"] == pytest.approx(200e-6) and args["noise_residue"] == pytest.approx(300e-6)


def test_negative_offset_keeps_its_sign():
    args = model_params.plusargs(bench_figures(zero_residue_mv=-6.25))
    assert args["ota_offset"] == pytest.approx(-LSB, rel=1e-9)


@pytest.mark.parametrize("changes", [
    {"offset0_lsb": 11.875},          # a step of the wrong sign
    {"offset0_lsb": 3.875},           # no step at all
    {"residue_gain": 1.0},            # a gain of one
    {"threshold_neg_mv": 185.0},      # thresholds on one side
])
def test_implausible_figures_fail(changes):
    with pytest.raises(ValueError):
        model_params.plusargs(bench_figures(**changes))


def test_missing_figure_fails():
    with pytest.raises(spice_deck.DeckError):
        model_params.checked({"residue_gain": 2.0, "ref_level_v": 0.8}, "mdac", "case")


def test_sndr_of_an_ideal_quantizer():
    count, cycles = 4096, 821
    codes = [quantize(0.78 * math.sin(2 * math.pi * cycles * n / count)) for n in range(count)]
    # a 10-bit quantizer at -0.22 dBFS: 6.02 N + 1.76 - 0.22 dB
    assert model_sim.sndr_db(codes, cycles) == pytest.approx(61.74, abs=0.6)


def test_sndr_falls_with_a_coarser_quantizer():
    count, cycles = 4096, 821
    codes = [2 * (quantize(0.78 * math.sin(2 * math.pi * cycles * n / count)) // 2) for n in range(count)]
    assert model_sim.sndr_db(codes, cycles) == pytest.approx(55.7, abs=0.8)


def test_incoherent_record_fails():
    with pytest.raises(model_sim.ModelError):
        model_sim.sndr_db([512] * 4096, 1024)


def test_linearity_of_an_ideal_ramp_and_a_missing_code():
    count = 32 * 1032
    ramp = [quantize((0.8 + 4 * LSB) * (2 * (n + 0.5) / count - 1)) for n in range(count)]
    dnl, inl, density = model_sim.linearity(ramp)
    assert dnl < 0.05 and inl < 0.05 and density == pytest.approx(32, abs=0.1)
    # code 600 missing, its samples given to 601: DNL -1 and +1 in either order of the pair
    for lost, kept in ((600, 601), (601, 600)):
        broken = [kept if code == lost else code for code in ramp]
        dnl, inl, _ = model_sim.linearity(broken)
        assert dnl == pytest.approx(1.0, abs=0.05)
        assert inl == pytest.approx(1.0, abs=0.1)


def test_short_ramp_fails():
    with pytest.raises(model_sim.ModelError):
        model_sim.linearity(list(range(1024)))


def test_search_log_known_answer_and_garbled():
    found, steps = model_sim.read_search((CASES / "search.txt").read_text().splitlines())
    assert found == (13, 511.5312) and steps[0] == (16, 512.9688) and len(steps) == 5
    with pytest.raises(model_sim.ModelError):
        model_sim.read_search((CASES / "search_garbled.txt").read_text().splitlines())


def test_codes_log_garbled_fails():
    with pytest.raises(model_sim.ModelError):
        model_sim.read_codes(["12", "x"], 2)
    with pytest.raises(model_sim.ModelError):
        model_sim.read_codes(["12"], 2)


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_model_converts_dc_inputs_ideally(simulator, tmp_path):
    inputs = [-0.79, -0.2021, 0.0004, 0.2031, 0.77578125, 0.81]
    (tmp_path / "inputs.txt").write_text("".join(f"{value!r}\n" for value in inputs))
    command = model_sim.build(simulator, tmp_path)
    codes = model_sim.read_codes(model_sim.run(command, tmp_path, "dc", "dc", {}, inputs="inputs.txt"),
                                 len(inputs))
    assert codes == [quantize(value) for value in inputs]


def test_model_offset_moves_the_search(tmp_path):
    command = model_sim.build("icarus", tmp_path)
    # 0.5 mV of OTA offset is about 1.3 LSB at the input: the search lowers the code by about three
    found, _ = model_sim.read_search(model_sim.run(command, tmp_path, "search", "search", {"ota_offset": 5e-4}))
    assert 11 <= found[0] <= 13
    found, _ = model_sim.read_search(model_sim.run(command, tmp_path, "search", "search", {"ota_offset": -5e-4}))
    assert 18 <= found[0] <= 20


def test_header_at_27c_is_left_as_it_is():
    text = (CASES / "header_tt.spice").read_text()
    assert model_params.at_27c(text) == text


def test_dnl_check_reads_the_limit_and_the_figure():
    import model_dnl_check
    assert model_dnl_check.dnl_limit((ROOT / "signoff" / "timarc.limits.toml").read_text()) == 0.9
    output = "model_comparator tt: dnl_lsb=250.52, inl_lsb=251.04\nNot a sign-off.\n"
    assert model_dnl_check.dnl_of(output) == 250.52
    with pytest.raises(ValueError):
        model_dnl_check.dnl_of("model_comparator tt: the command of bench model_comparator exited with 1\n")
    with pytest.raises(ValueError):
        model_dnl_check.dnl_limit('[[spec]]\nname = "model_dnl"\nfigure = "model.dnl_lsb"\n')
