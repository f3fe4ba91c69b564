"""Taps bench: the model generator's front-end and sense-timer decks alone, each code's delay."""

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


if __name__ == "__main__":
    try:
        main()
    except (extract.ExtractError, measure.MeasureError) as error:
        print(f"taps bench: {error}", file=sys.stderr)
        sys.exit(1)
