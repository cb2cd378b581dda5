#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys
import tomllib

CONFIG = "benches/crossings.toml"
OUT = pathlib.Path("build/crossings")
DOC = pathlib.Path("doc/crossings.md")
LOCKED = {"tt", "slow", "fast"}

# one short bench a block, then the whole macro; trim runs at 27 C (its rows say so)
BENCHES = ["ota", "stab_cmfb", "stab_servo", "sink", "stab_sink", "trim_ron", "pr", "ac", "func",
           "large", "stab_dm", "noise", "startup", "trim"]

ROW = re.compile(r"^row (\S+), (met|missed) on the (\w+): (\S+) (\S+) \((.*?)\) at (.*)$")


def rows_at_every_corner():
    names = set()
    for path in ("signoff/ctia.limits.toml", "signoff/ctia.toml"):
        with open(path, "rb") as f:
            names |= {s["name"] for s in tomllib.load(f).get("spec", []) if "corners" not in s}
    return names


def crossing_corners():
    corners = []
    for path in (CONFIG, "signoff/ctia.toml"):
        with open(path, "rb") as f:
            corners += [c for c in tomllib.load(f).get("corner", []) if c["name"] not in LOCKED]
    return corners


def run(corner, bench):
    out = OUT / corner / bench
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    return corner, bench, proc.returncode, proc.stdout + proc.stderr


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=4, help="simulations at once")
    args = parser.parse_args()
    corners = crossing_corners()
    judged = rows_at_every_corner()
    jobs = [(c["name"], b) for c in corners for b in BENCHES]
    results = []
    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        for corner, bench, status, text in pool.map(lambda job: run(*job), jobs):
            (OUT / corner).mkdir(parents=True, exist_ok=True)
            (OUT / corner / f"{bench}.log").write_text(text)
            printed = [m.groups() for m in map(ROW.match, text.splitlines()) if m]
            missed = any(r[1] == "missed" for r in printed)
            # a row with its own corners list is judged there, not at a crossing
            rows = [r for r in printed if r[0] in judged]
            if not rows or (status != 0 and not missed):
                last = text.strip().splitlines()[-1] if text.strip() else "no output"
                rows = [(f"({bench})", "did not run", "", "", "", "", last)]
            results.append((corner, bench, rows))
            print(f"{corner:20s} {bench:10s} " + ", ".join(f"{r[0]} {r[1]}" for r in rows), flush=True)

    date = datetime.date.today().isoformat()
    lines = [
        "# Crossings",
        "",
        f"Written by benches/crossings.py (`make crossings`) on {date}: each bench of the list below once at",
        "every crossing, schematic, no mismatch samples (`signoff sim " + CONFIG + " BENCH --corner C",
        "--samples 0`). The logs are in build/crossings/, which is not committed. The rows are those of",
        "signoff/ctia.toml that hold at every corner; a row with its own corners list (function_typical,",
        "power, f_low, the mismatch and IREF rows) is judged only there. A miss here is kept as a row at",
        "its own corner in signoff/ctia.toml or listed in signoff/pending.",
        "",
        "| crossing | process | VDD (V) | temp (C) | res, cap |",
        "|---|---|---|---|---|",
    ]
    for c in corners:
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'nominal')} |")
    misses = [(c, r) for c, _, rows in results for r in rows if r[1] != "met"]
    lines += ["", f"Benches: {', '.join(BENCHES)}.", "", "## Misses", ""]
    if misses:
        lines += ["| crossing | row | figure | limit | status |", "|---|---|---|---|---|"]
        lines += [f"| {c} | {r[0]} | {r[3]} {r[4]} | {r[5]} | {r[1]} {r[6] if r[1] != 'missed' else ''} |"
                  for c, r in misses]
    else:
        lines.append("None: every row met at every crossing.")
    lines += ["", "## Every row", "", "| crossing | row | figure | limit | status |", "|---|---|---|---|---|"]
    for corner, _, rows in results:
        for r in rows:
            lines.append(f"| {corner} | {r[0]} | {r[3]} {r[4]} | {r[5]} | {r[1]} |")
    DOC.write_text("\n".join(lines) + "\n")
    print(f"{len(misses)} misses; written {DOC}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
