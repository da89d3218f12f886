import os
import re
import subprocess
import sys

# stands in for ngspice: runs it and then drops the level_50 line of its output (SWEEP_GARBLE=drop) or puts a
# stray "1." in front of its value (SWEEP_GARBLE=garble)
arguments = sys.argv[1:]
completed = subprocess.run(["ngspice", *arguments], capture_output=True, text=True, stdin=subprocess.DEVNULL)
mode = os.environ["SWEEP_GARBLE"]
if mode not in ("drop", "garble"):
    sys.exit(f"SWEEP_GARBLE {mode!r} is neither drop nor garble")
lines = []
for line in completed.stdout.splitlines():
    if re.match(r"^\s*level_50\s*=", line):
        if mode == "drop":
            continue
        line = re.sub(r"=\s*", "= 1.", line, count=1)
    lines.append(line)
sys.stdout.write("\n".join(lines) + "\n")
sys.stderr.write(completed.stderr)
sys.exit(completed.returncode)
