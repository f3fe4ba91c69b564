"""Taps bench: the model generator's front-end and sense-timer decks alone, each code's delay, the
code-0 read's wordline and bitlines, and the shortest wordline pulse."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import extract
import measure


def main():
    folder = measure.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])

    timing, delays = extract.front_and_timer(folder, vdd, {})

    for code, delay in enumerate(delays):
        print(f"wordline_to_sense{code}_ns = {(delay - timing['wordline_lead']) * 1e9:.4f}")
    print(f"tap_step_min_ps = {min(extract.tap_steps(delays)) * 1e12:.2f}")

    read = timing["read"]
    print(f"read0_wordline_up_ns = {read['wordline_up'] * 1e9:.4f}")
    print(f"read0_wordline_to_close_ns = {read['wordline_to_close'] * 1e9:.4f}")
    print(f"read0_close_to_wordline_fall_ns = {read['close_to_wordline_fall'] * 1e9:.4f}")
    print(f"read0_held_split_mv = {read['held_split'] * 1e3:.2f}")
    print(f"read0_selected_bitline_low_v = {read['selected_low']:.4f}")
    print(f"read0_unselected_bitline_low_v = {read['unselected_low']:.4f}")
    print(f"read0_energy_pj = {read['read_energy'] * 1e12:.4f}")

    pulse = timing["pulse"]
    print(f"wordline_pulse_peak = {pulse['peak']:.4f}")
    print(f"wordline_pulse_width_ns = {pulse['width'] * 1e9:.4f}")
    print(f"pulse_end_margin_ns = {pulse['end_margin'] * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (extract.ExtractError, measure.MeasureError) as error:
        print(f"taps bench: {error}", file=sys.stderr)
        sys.exit(1)
