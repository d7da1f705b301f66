#!/usr/bin/env python3
"""Convert command bench"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import convert_codes  # noqa: E402
import spice_deck  # noqa: E402

ROOT = Path.cwd()


SEARCH_FIGURES = ("offset16_lsb", "offset0_lsb", "trim_step_lsb", "trim_code")
STEP_RANGE = (0.25, 1.0)


def check_search(found):
    """Require the search's figures, and runs made at 27 C and 1.8 V whatever the corner."""
    for name in SEARCH_FIGURES:
        if name not in found:
            raise spice_deck.DeckError(f"search: no {name} printed")
    # A step far from 0.5 LSB means that the DAC does not reach x, and any code found is chance
    step = found["trim_step_lsb"]
    if not STEP_RANGE[0] <= step <= STEP_RANGE[1]:
        raise spice_deck.DeckError(f"search: trim step {step} LSB is outside {STEP_RANGE[0]} to "
                                   f"{STEP_RANGE[1]} LSB")
    for trim in (16, 0):
        vdd = found.get(f"search_vdd{trim}")
        temp = found.get(f"search_temp{trim}")
        if vdd is None or temp is None:
            raise spice_deck.DeckError(f"search: the trim {trim} run printed no supply or temperature")
        if abs(vdd - 1.8) > 1e-3 or abs(temp - 27) > 0.01:
            raise spice_deck.DeckError(f"search: the trim {trim} run was at {vdd} V and {temp} C, "
                                       f"not 1.8 V and 27 C")


def find_trim(folder, header, netlist):
    """Run the trim search deck and return its code and log figures."""
    deck = spice_deck.compose("benches/convert_search.sp", ROOT, header, netlist)
    found = spice_deck.figures(spice_deck.run(deck, folder, "search"))
    check_search(found)
    code = found["trim_code"]
    if code != int(code) or not 0 <= code <= 31:
        raise spice_deck.DeckError(f"search: trim code {code} is not in 0 to 31")
    return int(code), found


def convert(folder, header, netlist, trim, plan, record_x=False, name="convert"):
    """Run the converter with trim held over the inputs of plan, and return the logged rows."""
    folder = Path(folder)
    (folder / "plan.txt").write_text("".join(f"{selection}\n" for selection in plan))
    codes = folder / "codes.txt"
    codes.unlink(missing_ok=True)
    params = {f"trim_bit{bit}": trim >> bit & 1 for bit in range(5)}
    params.update(conversions=len(plan), record_x=int(record_x))
    deck = spice_deck.compose("benches/convert.sp", ROOT, header, netlist, params,
                              cards=[spice_deck.ota_discharged(netlist, "xdut.xana.xcore")])
    log = spice_deck.run(deck, folder, name)
    if spice_deck.figures(log).get("done_level", 0) < 0.5:
        raise spice_deck.DeckError(f"{name}: the tester did not finish its plan")
    try:
        rows = convert_codes.read_log(codes.read_text(), plan)
    except (OSError, convert_codes.LogError) as error:
        raise spice_deck.DeckError(f"{name}: {error}")
    if rows[0][1] != trim:
        raise spice_deck.DeckError(f"{name}: the converter saw trim {rows[0][1]}, not {trim}")
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", type=int, help="hold this code and skip the search")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = spice_deck.signoff_paths()
        label = spice_deck.source(netlist)
        print(f"convert: transistors, {label}", flush=True)

        # Find the code at 27 C and 1.8 V with this corner's process
        if args.trim is None:
            trim, found = find_trim(folder, header, netlist)
            for name in SEARCH_FIGURES[:3]:
                print(f"{name} = {found[name]}")
            print(f"search runs at {found['search_vdd16']:.3f} V and {found['search_temp16']:.2f} C")
        else:
            trim = args.trim
        print(f"trim_code = {trim}", flush=True)

        # Convert at the corner with the code held
        rows = convert(folder, header, netlist, trim, convert_codes.PLAN)
    except spice_deck.DeckError as error:
        print(f"convert_bench: {error}", file=sys.stderr)
        return 1

    held = "given on the command line" if args.trim is not None else "found at 27 C and 1.8 V"
    print(f"convert: figures from {label}, trim code {held} and held")
    for name, value in convert_codes.figures(rows).items():
        if name != "trim_code":
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
