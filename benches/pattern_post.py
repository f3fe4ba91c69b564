"""Figures of the pattern bench from the trace that its deck wrote."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure
import sequence


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(measure.run_folder() / "trace.txt")
    accesses = sequence.pattern()
    start, stop = sequence.standby_window(len(accesses))
    print(f"bit_errors = {measure.bit_errors(table, accesses, vdd)}")
    print(f"split_max_mv = {measure.split_max(table, accesses) * 1e3:.3f}")
    print(f"read_energy_pj = {measure.read_energy(table, accesses, vdd) * 1e12:.4f}")
    print(f"standby_na = {measure.mean_current(table, start, stop) * 1e9:.2f}")
    points = len(measure.signal(table, "time"))
    print(f"time_points = {points}")
    print(f"points_per_cycle = {points / len(accesses):.0f}")


if __name__ == "__main__":
    main()
