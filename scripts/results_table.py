"""Print the README's results tables from a finished sign-off run."""
import glob
import json
import os
import sys

ROWS_SKIPPED = ("logic_", "flow_")


def load_report(folder):
    path = os.path.join(folder, "report.json")
    with open(path) as handle:
        return json.load(handle)


def spec_table(report):
    lines = ["| row | status | worst figure over the runs |", "|---|---|---|"]
    for item in report["checks"]["spec"]["items"]:
        name = item["name"]
        if name.startswith(ROWS_SKIPPED):
            continue
        lines.append(f"| {name} | {item['status']} | {item['text']} |")
    return lines


def cpu_table(folder):
    lines = ["| bench | runs | CPU s per run, largest | CPU s, all runs |", "|---|---|---|---|"]
    for bench in sorted(os.listdir(os.path.join(folder, "spec"))):
        if not os.path.isdir(os.path.join(folder, "spec", bench)):
            continue
        times = []
        for path in glob.glob(os.path.join(folder, "spec", bench, "*", "cpu_time.txt")):
            with open(path) as handle:
                times.append(float(handle.read()))
        if not times:
            raise SystemExit(f"results_table: no CPU times for bench {bench}")
        lines.append(f"| {bench} | {len(times)} | {max(times):.0f} | {sum(times):.0f} |")
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff/didring"
    report = load_report(folder)
    print(f"Verdict of that run: {report['verdict']}")
    print()
    print("\n".join(spec_table(report)))
    print()
    print("\n".join(cpu_table(folder)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
