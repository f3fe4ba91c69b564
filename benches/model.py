"""Model bench: the real-number model against the transistor macro on the same accesses at one corner."""

import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import extract
import measure
import offset
import sequence
import trim
from sequence import Access

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "bowlatch_model.sv"
CODES = 8
MODEL_LINE = re.compile(r"^read (\d+) word ([0-9a-fxz]{2}) update (-?\d+\.\d+)$")


class ModelBenchError(Exception):
    pass


def accesses():
    """The far row's two words written, then one read per code, each read unlike the one before. The
    output latches come up holding ones, so the first read is of the zeros and moves every bit."""
    one, zero = trim.words()
    found = [Access(True, trim.ONE, one), Access(True, trim.ZERO, zero)]
    for code in range(CODES):
        address, word = (trim.ZERO, zero) if code % 2 == 0 else (trim.ONE, one)
        found.append(Access(False, address, word, code))
    return found


def read_indices(sequence_accesses):
    return [index for index, access in enumerate(sequence_accesses) if not access.write]


# transistors

def macro_deck(folder, sequence_accesses):
    tran = f".tran 50p {sequence.edge_time(len(sequence_accesses)) * 1e9:.4f}n 0 1n"
    return trim.macro_deck(folder, "bowlatch model bench, transistor macro", sequence_accesses, trim.header(), tran)


def start_macro(folder, sequence_accesses):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(macro_deck(folder, sequence_accesses))
    log = open(folder / "ngspice.log", "w")
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


ANALYSIS = re.compile(r"(?m)^Transient analysis time = (\S+)\s*$")


def finish_macro(folder, process, log):
    """The transistor macro's trace and ngspice's own analysis time (s)."""
    returncode = process.wait()
    log.close()
    text = (folder / "ngspice.log").read_text(errors="replace")
    if returncode or measure.NGSPICE_FAILURE.search(text):
        raise ModelBenchError(f"ngspice failed on the transistor macro in {folder}; see ngspice.log")
    analysis = ANALYSIS.findall(text)
    if len(analysis) != 1:
        raise ModelBenchError(f"the transistor macro's log in {folder} gives {len(analysis)} analysis times")
    return measure.read_table(folder / "trace.txt"), float(analysis[0])


def clock_to_data_moved(table, sequence_accesses, vdd, index):
    """CLK's rise to the last crossing of half supply among the bits of Q that the read at index moves (s).
    None when the read moves no bit, which only a read that finds Q already at its word can do."""
    time_axis, clock = measure.signal(table, "time"), measure.signal(table, "clk")
    start = sequence.edge_time(index)
    edge = measure.crossing(time_axis, clock, vdd / 2, True, start - sequence.PERIOD / 4, start + sequence.PERIOD / 2)
    if edge is None:
        raise measure.MeasureError(f"CLK never rose near {start:.4g} s")
    word = sequence_accesses[index].word
    last = None
    for bit in range(sequence.BITS):
        value = (word >> bit) & 1
        if measure.logic(measure.value_at(time_axis, measure.signal(table, f"q{bit}"), edge), vdd) == value:
            continue
        when = measure.crossing(time_axis, measure.signal(table, f"q{bit}"), vdd / 2, bool(value), edge,
                                start + sequence.PERIOD)
        if when is None:
            continue
        last = when if last is None else max(last, when)
    return None if last is None else last - edge


def busy_at_edge(table, sequence_accesses, index):
    """Whether the read before the access at index was still busy at its edge: SAE_N fell in that read
    and had not risen again by the next edge. The model has no busy state, so such an access is not
    compared on its timing."""
    previous = index - 1
    if previous < 0 or sequence_accesses[previous].write:
        return False
    return measure.release_time(table, previous) is None


def transistor_reads(table, sequence_accesses, vdd):
    """{read index: (bit errors, clock-to-data in s or None, smallest split toward the data in V,
    whether the read before it was still busy at its edge)}."""
    errors = measure.read_errors(table, sequence_accesses, vdd)
    found = {}
    for index in read_indices(sequence_accesses):
        split = min(measure.split_at_sense(table, sequence_accesses, vdd, [index]))
        found[index] = (errors[index], clock_to_data_moved(table, sequence_accesses, vdd, index), split,
                        busy_at_edge(table, sequence_accesses, index))
    return found


# model

def testbench(sequence_accesses):
    """A SystemVerilog testbench that drives the model with the transistor bench's pin timing and prints,
    for each read, the word on Q just before the next edge and when the model last updated Q."""
    period = sequence.PERIOD * 1e9
    events = []
    for index, access in enumerate(sequence_accesses):
        edge = sequence.edge_time(index) * 1e9
        events.append((edge - period / 2, f"CS = 1; WE = {int(access.write)}; A = {access.address}; "
                                          f"D = 8'h{access.word:02x}; TRIM = {access.trim};"))
        events.append((edge, "CLK = 1;"))
        events.append((edge + period / 2, "CLK = 0;"))
        if not access.write:
            # an update counts only for a read that sensed after this edge
            events.append((edge + period - 0.5,
                           f'$display("read {index} word %h update %.4f", Q, '
                           f'(sensed > {edge:.4f} && update > sensed) ? update - {edge:.4f} : -1.0);'))
    lines = ["`timescale 1ns/1ps", "module model_bench;",
             "  logic CLK = 0, CS = 0, WE = 0;", "  logic [4:0] A = 0;", "  logic [7:0] D = 0;",
             "  logic [2:0] TRIM = 0;", "  logic [7:0] Q;", "  realtime sensed = -1.0, update = -1.0;",
             "  bowlatch_model dut (.CLK, .CS, .WE, .A, .D, .TRIM, .Q);",
             "  always @(posedge dut.sense_enable) sensed = $realtime;",
             "  always @(negedge dut.sense_enable) update = $realtime;",
             "  initial begin"]
    now = 0.0
    for moment, action in sorted(events, key=lambda event: event[0]):
        lines.append(f"    #({moment - now:.4f}) {action}")
        now = moment
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def run_model(folder, sequence_accesses, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_bench.sv").write_text(testbench(sequence_accesses))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "model_bench.vvp", str(MODEL), "model_bench.sv"],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode:
        raise ModelBenchError(f"iverilog failed: {compiled.stderr.strip() or compiled.stdout.strip()}")
    ran = subprocess.run(["vvp", "-n", "model_bench.vvp", f"+params={parameters}"], cwd=folder,
                         capture_output=True, text=True)
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode or re.search(r"(?im)^(fatal|error)", ran.stdout + ran.stderr):
        raise ModelBenchError(f"the model failed to run; see {folder / 'model.log'}")
    return parse_model(ran.stdout, sequence_accesses)


def parse_model(text, sequence_accesses):
    """{read index: (bit errors, clock-to-data in s or None)} from the testbench's lines, every read exactly once."""
    reads = read_indices(sequence_accesses)
    found = {}
    for line in text.splitlines():
        if not line.startswith("read "):
            continue
        matched = MODEL_LINE.match(line.strip())
        if not matched:
            raise ModelBenchError(f"the model printed a garbled line: {line!r}")
        index = int(matched[1])
        if index not in reads or index in found:
            raise ModelBenchError(f"the model reported read {index}, which is not an unreported read")
        word = matched[2]
        expected = sequence_accesses[index].word
        if "x" in word or "z" in word:
            errors = sum(1 for bit in range(sequence.BITS) if word_bit(word, bit) != (expected >> bit) & 1)
        else:
            errors = bin(int(word, 16) ^ expected).count("1")
        update = float(matched[3])
        found[index] = (errors, update * 1e-9 if update >= 0 else None)
    if sorted(found) != reads:
        raise ModelBenchError(f"the model reported reads {sorted(found)}, expected {reads}")
    return found


def word_bit(word, bit):
    """Bit of a two-digit hex word that may hold x or z digits; an unknown bit is None."""
    digit = word[1 - bit // 4]
    return None if digit in "xz" else (int(digit, 16) >> (bit % 4)) & 1


# comparison

def compare(transistor, model, codes):
    """codes: {read index: code}. Returns ({code: row}, worst clock-to-data error in %, disagreements).

    The error counts over the codes that read right on transistors. A code whose transistor read moved
    no bit of Q has no clock-to-data and is left out of the worst. A read that came while the read
    before it was still busy is a case that the model does not cover, so it is left out of both the
    worst and the disagreements. A model read without an update fails."""
    rows = {}
    worst = None
    disagreements = 0
    for index, code in codes.items():
        transistor_errors, transistor_ctd, transistor_split, busy = transistor[index]
        model_errors, model_ctd = model[index]
        if not busy and (transistor_errors == 0) != (model_errors == 0):
            disagreements += 1
        error = None
        if transistor_errors == 0 and transistor_ctd is not None and not busy:
            if model_ctd is None:
                raise ModelBenchError(f"the model never updated Q at code {code}")
            error = abs(model_ctd - transistor_ctd) / transistor_ctd * 100
            worst = error if worst is None else max(worst, error)
        rows[code] = {"transistor_errors": transistor_errors, "transistor_ctd": transistor_ctd,
                      "transistor_split": transistor_split, "busy": busy, "model_errors": model_errors,
                      "model_ctd": model_ctd, "error": error}
    if worst is None:
        raise ModelBenchError("no code read right with a clock-to-data on transistors")
    return rows, worst, disagreements


def model_split(parameters, code, data):
    """The model's DL - DLB at sense enable for a read of data at code, toward the data (mV)."""
    split = parameters["slew_mv_per_ns"] * (parameters[f"wordline_to_sense{code}_ns"] - parameters[f"lag{code}_ns"])
    common = parameters[f"common{code}_mv"]
    return split + common if data else split - common


def main():
    folder = measure.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    sequence_accesses = accesses()
    codes = {index: sequence_accesses[index].trim for index in read_indices(sequence_accesses)}
    index_of = {code: index for index, code in codes.items()}

    started = time.monotonic()
    process, log = start_macro(folder / "macro", sequence_accesses)
    try:
        parameters, delays, seconds = extract.generate(folder / "params.txt")
    except BaseException:
        process.kill()
        process.wait()
        raise
    table, macro_analysis = finish_macro(folder / "macro", process, log)
    bench_seconds = time.monotonic() - started
    transistor = transistor_reads(table, sequence_accesses, vdd)
    model = run_model(folder / "model", sequence_accesses, folder / "params.txt")
    rows, worst, disagreements = compare(transistor, model, codes)

    for code, row in rows.items():
        if row["busy"]:
            print(f"code {code}: the read before it was still busy at its edge, so this read is not compared")
        for side in ("transistor", "model"):
            if row[f"{side}_ctd"] is None:
                print(f"code {code}: no clock-to-data on the {side} side, Q did not move")
            else:
                print(f"code{code}_ctd_{side}_ns = {row[f'{side}_ctd'] * 1e9:.4f}")
            print(f"code{code}_errors_{side} = {row[f'{side}_errors']}")
        print(f"code{code}_split_transistor_mv = {row['transistor_split'] * 1e3:.2f}")
        data = sequence_accesses[index_of[code]].word & 1
        print(f"code{code}_split_model_mv = {model_split(parameters, code, data):.2f}")
    print(f"pass_fail_disagreements = {disagreements}")
    print(f"busy_edges = {sum(row['busy'] for row in rows.values())}")
    print(f"ctd_error_pct = {worst:.3f}")
    print(f"tap_step_min_ps = {min(extract.tap_steps(delays)) * 1e12:.2f}")
    print(f"blocks_minutes = {sum(seconds.values()) / 60:.2f}")
    print(f"macro_analysis_minutes = {macro_analysis / 60:.2f}")
    print(f"bench_minutes = {bench_seconds / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, extract.ExtractError, measure.MeasureError, offset.OffsetError, trim.TrimError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
