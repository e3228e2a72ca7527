# Stored signoff sim output for the bench proof

import os
import re
import sys
import time
from pathlib import Path

# Replay BENCH.txt from the case folder, after BENCH.sleep seconds, with the status in BENCH.exit
cases = Path(os.environ["BENCH_PROOF_CASES"])
bench = sys.argv[3]
with open(cases / "calls.log", "a") as handle:
    handle.write(f"start {time.time():.4f} {' '.join(sys.argv[1:])}\n")
delay = cases / f"{bench}.sleep"
if delay.exists():
    time.sleep(float(delay.read_text()))
text = (cases / f"{bench}.txt").read_text()

# Write each run's figures to a log in the run folder, as ngspice prints them
out = Path(sys.argv[sys.argv.index("--out") + 1]) if "--out" in sys.argv else None
for match in re.finditer(rf"^{bench} (\S+) step_scale=(\S+): (.*)$", text, re.M):
    if out is None or "=" not in match.group(3):
        continue
    folder = out / "spec" / bench / f"{match.group(1)}_step_scale_{float(match.group(2)):.1f}"
    folder.mkdir(parents=True, exist_ok=True)
    pairs = re.sub(r" and \d+ more$", "", match.group(3)).split(", ")
    (folder / "run.log").write_text("".join(f"{pair.replace('=', ' = ', 1)}\n" for pair in pairs))
sys.stdout.write(text)
with open(cases / "calls.log", "a") as handle:
    handle.write(f"end {time.time():.4f} {bench}\n")
status = cases / f"{bench}.exit"
sys.exit(int(status.read_text()) if status.exists() else 0)
