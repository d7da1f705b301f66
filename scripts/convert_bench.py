#!/usr/bin/env python3
"""Convert command bench"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import convert_codes  # noqa: E402
import model_params  # noqa: E402
import model_sim  # noqa: E402
import spice_deck  # noqa: E402

ROOT = Path.cwd()


SEARCH_FIGURES = ("offset16_lsb", "offset0_lsb", "trim_step_lsb", "trim_code")
STEP_RANGE = (0.25, 1.0)
SEARCH_SEED = 1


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


def search_header(folder, header):
    """The corner's header moved to 27 C and 1.8 V, and whether the corner already was there."""
    text = Path(header).read_text()
    moved = model_params.at_27c(text)
    path = Path(folder) / "header_27c.spice"
    path.write_text(moved)
    return path, moved == text


def find_trim(folder, header27, netlist):
    """Run the block benches at 27 C and 1.8 V, and the production search on the model."""
    found = model_params.measure(folder, header27, netlist, "search", ROOT,
                                 offset_deck="benches/convert_search.sp")
    check_search(found)
    params = model_params.plusargs(found)
    command = model_sim.build("icarus", folder)
    lines = model_sim.run(command, folder, "model_search", "search", dict(params, seed=SEARCH_SEED))
    (code, average), steps = model_sim.read_search(lines)
    return code, average, steps, found, params, command


def model_codes(folder, command, params, trim, plan):
    """Codes of the model for the plan's inputs at one trim code, without noise draws."""
    inputs = Path(folder) / "model_inputs.txt"
    inputs.write_text("".join(f"{convert_codes.volts(selection)!r}\n" for selection in plan))
    quiet = dict(params, noise_input=0.0, noise_residue=0.0)
    lines = model_sim.run(command, folder, "model_convert", "dc", quiet, inputs=inputs.name, trim=trim)
    return model_sim.read_codes(lines, len(plan))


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
        header27, at_27c = search_header(folder, header)

        # Find the code on the model, its parameters from block benches at 27 C and 1.8 V
        if args.trim is None:
            trim, average, steps, found, params27, command = find_trim(folder, header27, netlist)
            for name in SEARCH_FIGURES[:3]:
                print(f"{name} = {found[name]}")
            print(f"search runs at {found['search_vdd16']:.3f} V and {found['search_temp16']:.2f} C")
            print(f"transistor_estimate_code = {found['trim_code']:.0f}")
            for code, mean in steps:
                print(f"model search: trim {code} gives an average code of {mean:.4f}")
            print(f"search_average_code = {average:.4f}")
            print(f"search_residual_lsb = {average - 511.5:.4f}")
        else:
            trim, params27, command = args.trim, None, model_sim.build("icarus", folder)
        print(f"trim_code = {trim}", flush=True)

        # Model parameters at the corner
        if at_27c and params27 is not None:
            params = params27
        else:
            # The redundancy makes the DC codes independent of the thresholds, so the search's are kept
            figures = model_params.measure(folder, header, netlist, "corner", ROOT, step=params27 is None,
                                           noise=False, comparator=params27 is None)
            if params27 is not None:
                figures.update(threshold_mv=1000 * params27["threshold_high"],
                               threshold_neg_mv=1000 * params27["threshold_low"])
                print("convert: the model at this corner takes the comparator thresholds of the 27 C runs")
            params = model_params.plusargs(figures, None if params27 is None else params27["trim_step_lsb"])

        # Convert at the corner with the code held, on the transistors and on the model
        rows = convert(folder, header, netlist, trim, convert_codes.PLAN)
        model = model_codes(folder, command, params, trim, convert_codes.PLAN)
        difference = convert_codes.model_difference(rows, model)
    except (spice_deck.DeckError, model_sim.ModelError, convert_codes.LogError, ValueError) as error:
        print(f"convert_bench: {error}", file=sys.stderr)
        return 1

    held = "given on the command line" if args.trim is not None else "found on the model at 27 C and 1.8 V"
    print(f"convert: figures from {label}, trim code {held} and held")
    for name, value in convert_codes.figures(rows).items():
        if name != "trim_code":
            print(f"{name} = {value}")
    print("convert: model codes with parameters from block benches at this corner, "
          + ("the search's runs" if at_27c and params27 is not None else "the corner's own runs"))
    for index, selection in enumerate(convert_codes.PLAN):
        print(f"model: input {convert_codes.volts(selection):+.6f} V gives {model[index]}, "
              f"the transistors {rows[index][0]}")
    print(f"forced_zero_model_code = {model[convert_codes.FORCED_ZERO]}")
    print(f"model_diff_lsb = {difference}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
