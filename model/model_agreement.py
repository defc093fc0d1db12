#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import conversion  # noqa: E402
import model_trim  # noqa: E402
from tools.decks import BenchError  # noqa: E402

TEMPS_C = conversion.TEMPS_C
CONVERT_CLOCKS = conversion.CONVERT_CLOCKS


def transistor_codes(work, vdd):
    """Codes of the conversion bench's own three conversions, which the two benches of a corner share."""
    results = conversion.transistor_conversions(work, vdd)
    return {temp: results[temp]["code"] for temp in TEMPS_C}


def model_codes(work, vdd):
    temps, runs, _ = model_trim.simulate(work, vdd, step_c=TEMPS_C[1] - TEMPS_C[0], nominal=False)
    if not np.allclose(temps, TEMPS_C):
        raise BenchError(f"the current sweep ran at {temps} C, not {TEMPS_C}")
    ns2_min_mv, enl_min = model_trim.bias_levels(runs)
    print(f"ns2_min_mv = {ns2_min_mv:.3f}")
    model_trim.check_bias(ns2_min_mv, enl_min, vdd)

    ix = runs[:, :, model_trim.COLUMNS.index("ix")].T
    is_ = runs[:, :, model_trim.COLUMNS.index("is")].T
    table = work / "agreement.tbl"
    model_trim.write_table(table, temps, ix, is_)
    image = model_trim.build_model(work, CONVERT_CLOCKS)
    model_temps, codes = model_trim.run_model(image, table, work / "model_codes.txt")
    if len(codes) != len(TEMPS_C) or not np.allclose(model_temps, TEMPS_C):
        raise BenchError("the model did not convert every temperature of the table")
    return dict(zip(TEMPS_C, (int(code) for code in codes)))


def largest_difference(transistor, model, temps=TEMPS_C):
    for source, codes in (("transistor", transistor), ("model", model)):
        missing = [temp for temp in temps if temp not in codes]
        if missing:
            raise BenchError(f"no {source} code at {', '.join(map(str, missing))} C")
    return max(abs(transistor[temp] - model[temp]) for temp in temps)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise BenchError("SIGNOFF_VDD must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])

    model = model_codes(work, vdd)
    transistor = transistor_codes(work, vdd)
    for temp in TEMPS_C:
        print(f"transistor_code_{temp}c = {transistor[temp]}")
        print(f"model_code_{temp}c = {model[temp]}")
    print(f"error_max_counts = {largest_difference(transistor, model)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        sys.exit(1)
