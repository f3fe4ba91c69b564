"""Read butterfly of the nominal bitcell at fs, 0.9 V, 85 C: runs the snm bench, then plots its two half-curves.

python3 doc/plots/butterfly.py doc/plots/butterfly.png [RUN_FOLDER]
"""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import snm_margin

RUN = ROOT / "build" / "plots" / "snm"
POINT = "fs_temp_85.0_vdd_0.9"


def run_bench():
    command = ["signoff", "sim", "signoff/bowlatch.toml", "snm", "--corner", "fs", "--at", "vdd=0.9", "--at", "temp=85",
               "--samples", "0", "--out", str(RUN)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise snm_margin.CurveError(f"the snm bench failed:\n{done.stdout}{done.stderr}")
    return RUN / "spec" / "snm" / POINT


def plot(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    forced_q = snm_margin.read_curve(folder / snm_margin.CURVE_FILES["q"], "q")
    forced_qb = snm_margin.read_curve(folder / snm_margin.CURVE_FILES["qb"], "qb")
    margin = snm_margin.read_margin(str(folder))

    figure, axes = pyplot.subplots(figsize=(4, 4), dpi=100)
    axes.plot([q for q, _ in forced_q], [qb for _, qb in forced_q], label="Q forced")
    axes.plot([q for q, _ in forced_qb], [qb for _, qb in forced_qb], label="QB forced")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title(f"Read butterfly, fs, 0.9 V, 85 C\nnominal cell, margin {margin * 1e3:.1f} mV", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    return margin


if __name__ == "__main__":
    try:
        folder = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else run_bench()
        print(f"read_margin_mv = {plot(folder, sys.argv[1]) * 1e3:.2f}")
    except snm_margin.CurveError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        sys.exit(1)
