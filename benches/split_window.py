"""Split and clock-to-data at one forced trim code, for the split-window check outside CI."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure
import trim


def main():
    code = int(float(os.environ["SIGNOFF_CODE"]))
    vdd = float(os.environ["SIGNOFF_VDD"])
    accesses = trim.measure_accesses(code)
    table = trim.simulate("window", accesses, trim.header())
    errors = sum(measure.read_errors(table, accesses, vdd).values())
    splits = measure.split_at_sense(table, accesses, vdd, [2, 3, 4])
    print(f"bit_errors = {errors}")
    print(f"split_min_mv = {min(splits) * 1e3:.2f}")
    print(f"split_max_mv = {max(splits) * 1e3:.2f}")
    print(f"ctd_ns = {max(measure.clock_to_data(table, accesses, vdd, [3, 4])) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, measure.MeasureError) as error:
        print(f"split window: {error}", file=sys.stderr)
        sys.exit(1)
