"""Split and clock-to-data at one forced trim code, or the split at every code, outside CI."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure
import trim


def window():
    code = int(float(os.environ["SIGNOFF_CODE"]))
    vdd = float(os.environ["SIGNOFF_VDD"])
    accesses = trim.measure_accesses(code)
    table = trim.simulate("window", accesses, trim.header())
    errors = sum(measure.read_errors(table, accesses, vdd).values())
    splits = measure.split_at_sense(table, accesses, vdd, trim.SPLIT_READS)
    print(f"bit_errors = {errors}")
    print(f"split_min_mv = {min(splits) * 1e3:.2f}")
    print(f"split_max_mv = {max(splits) * 1e3:.2f}")
    print(f"ctd_ns = {max(measure.clock_to_data(table, accesses, vdd, trim.CODE_READS)) * 1e9:.4f}")


def column():
    """The trim search's accesses at the point's own supply and temperature: the far row's two
    words read at every code, with the smaller split of the two reads and their bit errors."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    accesses = trim.search_accesses()
    table = trim.simulate("column", accesses, trim.header())
    errors = measure.read_errors(table, accesses, vdd)
    for code in range(8):
        reads = [2 + 2 * code, 3 + 2 * code]
        splits = measure.split_at_sense(table, accesses, vdd, reads)
        print(f"split_code{code}_mv = {min(splits) * 1e3:.2f}")
        print(f"errors_code{code} = {errors[reads[0]] + errors[reads[1]]}")


if __name__ == "__main__":
    try:
        column() if sys.argv[1:] == ["column"] else window()
    except (trim.TrimError, measure.MeasureError) as error:
        print(f"split window: {error}", file=sys.stderr)
        sys.exit(1)
