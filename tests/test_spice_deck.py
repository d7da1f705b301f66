"""Tests of the command benches' deck assembly."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "deck"
sys.path.insert(0, str(ROOT / "scripts"))

import spice_deck  # noqa: E402


def test_compose_drops_listed_cells_and_adds_kit_cells():
    text = spice_deck.compose(CASES / "top.sp", ROOT, "header.spice", CASES / "cells.spice",
                              params={"trim_bit0": 1})
    lines = text.splitlines()
    print(text)
    assert lines[0] == "Deck composition case"
    assert lines[1] == ".include header.spice"
    # the listed cell comes from the netlist only, the own one from the deck
    assert "r1 a b 10k" not in text and "r1 a b 1k" not in text
    assert "r1 a b 2k" in text
    assert ".param trim_bit0=1" in lines
    # the kit cell is defined ahead of its instance, and $ROOT is expanded
    assert text.index(".subckt sky130_fd_sc_hd__buf_1 ") < text.index("xbuf a")
    assert f'vref ref 0 "{ROOT}"' in lines


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.include nowhere.spice\n.end\n")
    with pytest.raises(spice_deck.DeckError):
        spice_deck.compose(deck, ROOT, "header.spice", CASES / "cells.spice")


def test_read_columns_known_answer():
    times, (first, second) = spice_deck.read_columns((CASES / "columns.txt").read_text(), 2)
    assert times == [0, 1e-9, 2e-9]
    assert first == [1.0, 1.5, 1.8]
    assert second == [2.0, 2.5, 2.8]


def test_read_columns_garbled_fails():
    with pytest.raises(ValueError):
        spice_deck.read_columns((CASES / "columns_garbled.txt").read_text(), 2)


def test_run_reads_figures(tmp_path):
    log = spice_deck.run((CASES / "passing.sp").read_text(), tmp_path, "passing")
    assert spice_deck.figures(log)["current_ma"] == pytest.approx(1.0, rel=1e-6)


def test_run_fails_on_ngspice_error(tmp_path):
    with pytest.raises(spice_deck.DeckError):
        spice_deck.run((CASES / "failing.sp").read_text(), tmp_path, "failing")


def test_source_tells_extracted_from_schematic():
    assert spice_deck.source(CASES / "core_extracted.spice").startswith("timarc_mdac_core extracted")
    assert "schematics" in spice_deck.source(CASES / "core_schematic.spice")


def test_source_names_every_extracted_block(tmp_path):
    core = (CASES / "core_extracted.spice").read_text()
    leaves = "".join(f"* {name}, extracted by Magic\n.subckt {name} a b\n.ends\n"
                     for name in ("timarc_bootswitch", "timarc_comparator", "timarc_bias", "timarc_trim"))
    every = tmp_path / "every.spice"
    every.write_text(core + leaves)
    assert spice_deck.source(every).startswith("every analog block extracted")
    some = tmp_path / "some.spice"
    some.write_text(core + leaves.split("* timarc_bias")[0])
    label = spice_deck.source(some)
    assert "timarc_comparator extracted" in label and label.endswith("timarc_bias, timarc_trim")


def test_source_without_core_fails():
    with pytest.raises(spice_deck.DeckError):
        spice_deck.source(CASES / "cells.spice")


def test_ota_discharged_names_nodes_as_each_netlist_does():
    extracted = spice_deck.ota_discharged(CASES / "core_extracted.spice", "xdut.xana.xcore")
    schematic = spice_deck.ota_discharged(CASES / "core_schematic.spice", "xdut.xana.xcore")
    print(extracted)
    print(schematic)
    assert extracted.startswith(".ic v(xdut.xana.xcore.xota_cmfb)=0 ")
    assert schematic.startswith(".ic v(xdut.xana.xcore.xota.cmfb)=0 ")
    assert len(schematic.split()) == 1 + len(spice_deck.OTA_STATE_NODES)


def test_compose_places_cards_after_parameters():
    text = spice_deck.compose(CASES / "top.sp", ROOT, "header.spice", CASES / "cells.spice",
                              params={"trim_bit0": 1}, cards=[".ic v(a)=0"])
    lines = text.splitlines()
    assert lines.index(".ic v(a)=0") == lines.index(".param trim_bit0=1") + 1


def test_run_reports_cpu_seconds(tmp_path, capsys):
    spice_deck.run((CASES / "passing.sp").read_text(), tmp_path, "passing")
    assert "passing: ngspice took " in capsys.readouterr().out


def test_missing_cosim_model_is_a_failure():
    # ngspice goes on when vvp cannot open the compiled RTL, and only this line tells
    assert spice_deck.FAILURES.search("/tmp/wb/build/rtl/timarc_sequencer.vvp: Unable to open input file.")
    assert not spice_deck.FAILURES.search("convert: ngspice took 12.0 CPU seconds")
