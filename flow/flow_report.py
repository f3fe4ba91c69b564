"""Violations and worst slack of the engine's flow, from its logs."""

import json
import pathlib
import re
import sys

ITEMS = {
    "max slew": r"^max slew violations (\d+)$",
    "max capacitance": r"^max capacitance violations (\d+)$",
    "antenna": r"^antenna violations (\d+)$",
}


class FlowError(Exception):
    pass


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def route_violations(text):
    """The count that detailed routing ends with: the last 'Number of violations' it prints."""
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise FlowError("the routing log has no count of violations")
    return int(found[-1])


def setup_problems(text):
    """Lines that check_setup printed between its markers: unconstrained endpoints, unclocked registers, loops."""
    found = re.search(r"(?ms)^check_setup begin$(.*?)^check_setup end$", text)
    if not found:
        raise FlowError("the slack log has no check_setup section")
    return len([line for line in found.group(1).splitlines() if line.strip()])


def slacks(text, kind):
    """The worst slack of kind (setup or hold) over the slow and fast corners, in ns."""
    values = []
    for corner in ("slow", "fast"):
        word = one(rf"^corner {corner} {kind} (\S+)$", text, f"{kind} slack at {corner}")
        try:
            values.append(float(word))
        except ValueError:
            raise FlowError(f"{kind} slack at {corner} is not a number: {word}") from None
    return min(values)


def fanout_violations(metrics_text):
    """The flow's own final count of fanout violations. sta's count crashed OpenROAD in our session."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError:
        raise FlowError("the flow's final metrics are not JSON") from None
    value = metrics.get("finish__timing__drv__max_fanout")
    if not isinstance(value, int):
        raise FlowError("the flow's final metrics have no count of fanout violations")
    return value


def figures(route_text, slack_text, metrics_text):
    counts = {"routing": route_violations(route_text), "max fanout": fanout_violations(metrics_text)}
    counts |= {name: int(one(pattern, slack_text, name)) for name, pattern in ITEMS.items()}
    counts["check_setup"] = setup_problems(slack_text)
    return counts, slacks(slack_text, "setup"), slacks(slack_text, "hold")


def main(work):
    work = pathlib.Path(work)
    route_log = work / "logs" / "ihp-sg13g2" / "trim_engine" / "base" / "5_2_route.log"
    slack_log = work / "slack.log"
    metrics = work / "logs" / "ihp-sg13g2" / "trim_engine" / "base" / "6_report.json"
    for path in (route_log, slack_log, metrics):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    counts, setup, hold = figures(route_log.read_text(errors="replace"), slack_log.read_text(errors="replace"),
                                  metrics.read_text(errors="replace"))
    for name, count in counts.items():
        print(f"{name}: {count}")
    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except FlowError as error:
        print(f"flow report: {error}", file=sys.stderr)
        sys.exit(1)
