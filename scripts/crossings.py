"""Run the crossings outside CI and write doc/crossings.rst from what signoff prints."""
import os
import subprocess
import sys
import time

CONFIG = "crossings/crossings.toml"
CROSSINGS = ["ff_1v7_hot", "ff_1v7_cold_lowrc", "ff_1v9_cold_lowrc", "ss_1v9_cold", "sf_1v7_cold", "fs_1v7_cold"]
BLOCK_BENCHES = ["otra", "bias", "adder", "carrier_switch", "lpf", "comparator", "dc_v1", "loop", "bw"]
SYSTEM_RUNS = [
    ["polarity", "--corner", ",".join(CROSSINGS), "--samples", "0"],
    ["system", "--corner", "fast_hot", "--at", "fcar=1e4"],
    ["system", "--corner", "fast_hot", "--samples", "8"],
    ["system", "--corner", "fast_hot", "--at", "square=1", "--samples", "8"],
    ["system", "--corner", "slow_hot", "--samples", "8"],
    ["system", "--corner", "slow_cold_lowrc", "--samples", "8"],
    ["offset", "--corner", "typical", "--samples", "200"],
]


def runs(jobs):
    for corner in CROSSINGS:
        for bench in BLOCK_BENCHES:
            yield ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", jobs]
    for arguments in SYSTEM_RUNS:
        yield ["signoff", "sim", CONFIG, *arguments, "-j", jobs]


def run(command):
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    lines = [line for line in result.stdout.splitlines() if line and not line.startswith("Not a sign-off")]
    if result.returncode != 0:
        lines.append(f"exit {result.returncode}: " + " ".join(result.stderr.split())[-300:])
    if not lines:
        lines.append("no output: " + " ".join(result.stderr.split())[-300:])
    return lines, seconds, result.returncode


def main(argv):
    jobs = argv[1] if len(argv) > 1 else str(os.cpu_count() or 2)
    out = ["Crossings",
           "=========",
           "",
           "Written by scripts/crossings.py (`make crossings`) from what each `signoff sim` command printed, on the",
           "schematics unless a cell's layout is given in signoff/empiq.toml. Rows restricted to other corners still",
           "print at a crossing and are information there. Failures are kept as printed.",
           ""]
    failed = 0
    for command in runs(jobs):
        lines, seconds, code = run(command)
        failed += int(code != 0)
        shown = " ".join(command)
        print(shown, f"({seconds:.0f} s)", flush=True)
        for line in lines:
            print("   ", line, flush=True)
        out += [f"``{shown}`` ({seconds:.0f} s)", "", "::", ""]
        out += [f"    {line}" for line in lines]
        out.append("")
    with open(os.path.join("doc", "crossings.rst"), "w") as handle:
        handle.write("\n".join(out))
    print(f"{failed} commands failed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
