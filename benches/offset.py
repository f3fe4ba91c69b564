"""Offset bench: the body-biased and the tied amplifier, bisected on the same mismatch draw."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECK = BENCHES / "offset.sp"
SLICE = ROOT / "spice" / "column_slice.sp"
CONTROL = ROOT / "spice" / "control.sp"

# The control's sense-enable and read-gate instances, its access state with the completion
# gates that end a read, and every net that the bench provides them
SENSE_PATH = ["xsense_set", "xsense", "xsense_hold", "xsae_n", "xopen", "xrsel0", "xrsel1"]
ACCESS_STATE = ["xactive_set", "xactive_hold", "xactive_n1", "xactive_n2", "xactive_n", "xactive_bias",
                "xidle", "xidle_fast", "xbusy", "xread", "xidle_late1", "xidle_late2", "xpre",
                "xread_done", "xdone", "xreset"]
# The one branch of the completion tree that the amplifier under test drives, with its outputs
# renamed to the bench's nets. The other seven amplifiers' inputs to it are tied as resolved.
COMPLETION = ["xpending0", "xpair0", "xquad0", "xall"]
COMPLETION_NETS = {"out0": "out", "outb0": "outb"}
BENCH_NETS = {"sae", "active", "busy", "read", "we_n", "pre_n", "a0_n", "a0_q", "vdd", "vss",
              "sense_set_n", "sense_hold_n", "sense", "sae_n", "open", "rsel_n0", "rsel_n1",
              "set_n", "active_n", "active_stack", "reset_n", "idle", "idle_fast", "we_q", "idle_late1",
              "idle_late", "resolved", "read_done_n", "run_write", "done",
              "out", "outb", "pending0", "pending1", "pair0", "pair1", "quad0_n", "quad1_n"}

AMPLIFIER = re.compile(r"(?im)^xsa DL DLB OUT OUTB SAE_N VSS sense_amp$")
TIED = "xsa DL DLB OUT OUTB SAE_N VDD VSS sense_amp_tied"
PROBES = ["xp1", "xp3"]
SCHEMATIC_PROBES = {name: f"xslice.xsa.{name}" for name in PROBES}
NAMES = ["offset_mv", "hysteresis_mv", "threshold_rise_mv", "threshold_fall_mv", "slowest_read_ns", "transient_runs"]
GUESS = re.compile(r"(?m)^\.param guess_rise=\S+ guess_fall=\S+$")
# The tied wells give about 15% more offset than the body-biased ones on the same draw
# (ratio 0.873 over CI's 40 samples at typ), so the tied run expects its flips there.
TIED_SCALE = 1.15
FIGURE = re.compile(rf"(?m)^({'|'.join(NAMES)}) = (\S+)\s*$")
PROBE = re.compile(r"(?m)^@n\.(\S+)\.nsg13_lv_pmos\[delvto\] = (\S+)\s*$")
GIVEN = re.compile(r"(?ims)^\.subckt\s+column_slice\s.*?^\.ends\b[^\n]*$")
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|offset search failed")


class OffsetError(Exception):
    pass


# Both runs share the seed, the deck and every instance name and differ only in the
# amplifier's subcircuit, so each device draws the same mismatch. The threshold shift of
# two PMOS is printed from each run and compared to show it.
def slice_text(tied):
    text = SLICE.read_text()
    if len(AMPLIFIER.findall(text)) != 1:
        raise OffsetError(f"{SLICE} must hold the line '{AMPLIFIER.pattern[5:-1]}' exactly once")
    if tied:
        text = AMPLIFIER.sub(TIED, text)
    return text


def given_slice(netlist_text):
    """The column slice that signoff hands over (the extracted one), or None when the bench builds its own."""
    found = GIVEN.findall(netlist_text)
    if len(found) > 1:
        raise OffsetError("the netlist defines column_slice more than once")
    return found[0] if found else None


def amplifier_pmos(given):
    """Cards of the four amplifier PMOS of a flat slice, found by their wells on DL and DLB."""
    cards = {}
    for line in given.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][:1].lower() == "x" and words[5].lower() == "sg13_lv_pmos" \
                and words[4].lower() in ("dl", "dlb"):
            cards[words[0]] = words
    if len(cards) != 4:
        raise OffsetError(f"the given slice has {len(cards)} PMOS in a data-line well, expected four")
    return cards


def given_probes(given):
    """P1 (gate OUTB) and P3 (gate SAE_N), both in a DLB well, by their instance names in the flat slice."""
    cards = amplifier_pmos(given).values()
    probes = {}
    for name, gate in (("xp1", "outb"), ("xp3", "sae_n")):
        found = [card[0] for card in cards if card[2].lower() == gate and card[4].lower() == "dlb"]
        if len(found) != 1:
            raise OffsetError(f"the given slice has {len(found)} PMOS with gate {gate.upper()} in a DLB well")
        probes[name] = f"xslice.{found[0].lower()}"
    return probes


def tied_given(given):
    """The given slice with its amplifier wells, and their junctions, on VDD, as sense_amp_tied has them."""
    pmos = amplifier_pmos(given)
    lines = []
    for line in given.splitlines():
        words = line.split()
        if words[:1] and words[0] in pmos:
            words[4] = "VDD"
            line = " ".join(words)
        elif words[:1] and words[0].lower().startswith("cwell") and words[1].lower() in ("dl", "dlb"):
            words[1] = "VDD"
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines)


def sense_path(text, names=SENSE_PATH + ACCESS_STATE, subckt="control", rename=None):
    """The instances of names in subckt, each checked to touch only nets that the bench drives or loads."""
    rename = rename or {}
    body = re.search(rf"(?ims)^\.subckt {subckt}\b.*?$(.*?)^\.ends", text)
    if not body:
        raise OffsetError(f"{CONTROL} holds no subcircuit {subckt}")
    cards = re.sub(r"\n\+", " ", body[1]).splitlines()
    lines = []
    for name in names:
        found = [card for card in cards if card.split()[:1] == [name] or card.lower().split()[:1] == [name]]
        if len(found) != 1:
            raise OffsetError(f"the {subckt} holds {len(found)} instances {name}, expected one")
        words = found[0].split()
        ports = [index for index, word in enumerate(words) if index and "=" not in word][:-1]
        for index in ports:
            words[index] = rename.get(words[index].lower(), words[index])
        if unknown := sorted({words[index].lower() for index in ports} - BENCH_NETS):
            raise OffsetError(f"{name} in the {subckt} uses {', '.join(unknown)}, which the offset bench does not drive")
        lines.append(" ".join(words) if rename else found[0])
    return "\n".join(lines) + "\n"


def deck_body(folder, tied, probe_paths=SCHEMATIC_PROBES, own_slice=True, guess=None):
    """The bench deck with every include made absolute and the slice of this well tie.

    With own_slice false the slice comes from the netlist that signoff hands over, so the deck
    drops its own. guess: the rising and falling searches' expected flips in mV, or None.
    """
    path_path = folder / "sense_path.sp"
    control = CONTROL.read_text()
    path_path.write_text(sense_path(control) + sense_path(control, COMPLETION, "sense_done", COMPLETION_NETS))
    made = {BENCHES / "sense_path.sp": path_path}
    if own_slice:
        slice_path = folder / "column_slice.sp"
        slice_path.write_text(slice_text(tied))
        made[SLICE] = slice_path
    text = DECK.read_text()
    if len(GUESS.findall(text)) != 1:
        raise OffsetError(f"{DECK} must set guess_rise and guess_fall on one .param line")
    if guess:
        text = GUESS.sub(f".param guess_rise={guess[0]:.4f} guess_fall={guess[1]:.4f}", text)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            path = (BENCHES / words[1]).resolve()
            if path == SLICE and not own_slice:
                continue
            line = f".include {made.get(path, path)}"
        lines.append(line)
    if lines[-1].strip().lower() != ".end":
        raise OffsetError(f"{DECK} must end with .end")
    probes = " ".join(f"@n.{probe_paths[name]}.nsg13_lv_pmos[delvto]" for name in PROBES)
    return lines[1:-1] + [".control", f"print {probes}", ".endc"]


def run(folder, header, netlist, tied, guess=None):
    folder.mkdir(parents=True, exist_ok=True)
    name = "tied" if tied else "body"
    text = pathlib.Path(netlist).read_text()
    given = given_slice(text)
    probe_paths = SCHEMATIC_PROBES
    if given:
        probe_paths = given_probes(given)
        if tied:
            netlist = folder / "netlist_tied.spice"
            netlist.write_text(text.replace(given, tied_given(given)))
    body = deck_body(folder, tied, probe_paths, own_slice=not given, guess=guess)
    deck = [f"* offset bench, {name} wells", header, f".include {netlist}"] + body + [".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode or FAILURE.search(text):
        raise OffsetError(f"the {name} run failed in {folder}; see ngspice.log")
    figures = dict(FIGURE.findall(text))
    printed = dict(PROBE.findall(text))
    probes = {name: printed[path] for name, path in probe_paths.items() if path in printed}
    if sorted(figures) != sorted(NAMES):
        raise OffsetError(f"the {name} run printed {sorted(figures)}; see {folder}/ngspice.log")
    if sorted(probes) != sorted(PROBES):
        raise OffsetError(f"the {name} run printed no threshold shift for {PROBES}; see {folder}/ngspice.log")
    return {key: float(value) for key, value in figures.items()}, {key: float(value) for key, value in probes.items()}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    body, body_probes = run(folder / "body", header, netlist, tied=False)
    guess = (TIED_SCALE * body["threshold_rise_mv"], TIED_SCALE * body["threshold_fall_mv"])
    tied, tied_probes = run(folder / "tied", header, netlist, tied=True, guess=guess)

    for name in PROBES:
        print(f"{name}_delvto_body_v: {body_probes[name]:.6e}")
        print(f"{name}_delvto_tied_v: {tied_probes[name]:.6e}")
        if body_probes[name] != tied_probes[name]:
            raise OffsetError(f"{name} drew {body_probes[name]} V and {tied_probes[name]} V in the two runs")

    print(f"offset_mv = {body['offset_mv']:.4f}")
    print(f"offset_tied_mv = {tied['offset_mv']:.4f}")
    print(f"hysteresis_mv = {body['hysteresis_mv']:.4f}")
    print(f"hysteresis_tied_mv = {tied['hysteresis_mv']:.4f}")
    print(f"slowest_read_ns = {body['slowest_read_ns']:.3f}")
    print(f"slowest_read_tied_ns = {tied['slowest_read_ns']:.3f}")
    print(f"transient_runs = {body['transient_runs']:.0f}")
    print(f"transient_runs_tied = {tied['transient_runs']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except OffsetError as error:
        print(f"offset bench: {error}", file=sys.stderr)
        sys.exit(1)
