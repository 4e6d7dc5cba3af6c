"""Writes model/power.json, the power at tt that the figure of merit takes, from a sign-off run's logs.

usage: python3 model/record_power.py LOOP_TT_LOG FLOW_LOG --runs TEXT [--out model/power.json]
"""

import argparse
import json
import re
import sys


def figure(path, name):
    pattern = re.compile(rf"^{name}\s*=\s*(\S+)\s*$")
    found = [pattern.match(line) for line in open(path, errors="replace")]
    values = [float(m.group(1)) for m in found if m]
    if len(values) != 1:
        raise ValueError(f"{path}: {len(values)} lines of {name}, one expected")
    return values[0]


def main(argv):
    parser = argparse.ArgumentParser(description="record the power at tt for the figure of merit")
    parser.add_argument("loop_log")
    parser.add_argument("flow_log")
    parser.add_argument("--runs", required=True, help="which runs and commits the logs come from")
    parser.add_argument("--out", default="model/power.json")
    args = parser.parse_args(argv[1:])
    try:
        record = {
            "generated_by": "model/record_power.py from the loop bench at tt and the flow bench",
            "runs": args.runs,
            "analog_mw": figure(args.loop_log, "power_mw"),
            "logic_mw": figure(args.flow_log, "logic_power_mw"),
        }
    except (OSError, ValueError) as problem:
        print(f"record_power: {problem}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        json.dump(record, handle, indent=2)
        handle.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
