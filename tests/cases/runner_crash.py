import os
import sys

# stands in for ngspice: kills ngspice at the point whose load is RUNNER_CRASH_LOAD, in batches only
# when RUNNER_CRASH_BATCH_ONLY is 1; ngspice expands $$ to its own process id
arguments = sys.argv[1:]
if arguments != ["--version"]:
    deck = arguments[-1]
    with open(deck) as stream:
        lines = stream.read().splitlines()
    target = os.environ["RUNNER_CRASH_LOAD"]
    batch_only = os.environ.get("RUNNER_CRASH_BATCH_ONLY") == "1"
    begins = [line for line in lines if line.startswith("echo bv-point") and line.endswith("begin")]
    if len(begins) > 1 or not batch_only:
        load = None
        edited = []
        for line in lines:
            if line.startswith(".param "):
                load = dict(word.split("=", 1) for word in line.split()[1:] if "=" in word).get("load", load)
            if line.startswith("alterparam load="):
                load = line.split("=", 1)[1]
            edited.append(line)
            if line in begins and load == target:
                edited.append("shell kill -9 $$")
        with open(deck, "w") as stream:
            stream.write("\n".join(edited) + "\n")
os.execvp("ngspice", ["ngspice", *arguments])
