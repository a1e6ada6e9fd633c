# CACE post-processing of the tc bench
# Written by gangmargin cace from design/bgr.benches.tcl. It runs gangmargin figure tc on the run folder, as signoff's
# post script does, and hands CACE each figure in SI units.
import os
import re
import subprocess

FIGURES = {"tc_ppm": 1e-6}


def postprocess(results, conditions):
    folder = conditions["simpath"]
    tool = os.path.join(os.environ["CACE_ROOT"], "gangmargin", "bin", "gangmargin")
    run = subprocess.run(["tclsh", tool, "figure", "tc", "-dir", folder], capture_output=True, text=True)

    # Keep what the reader printed beside the run
    with open(os.path.join(folder, "figure.txt"), "w") as output:
        output.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"gangmargin figure tc failed in {folder}: {run.stderr.strip()}")

    values = {}
    for name, scale in FIGURES.items():
        match = re.search(rf"^{name} = (\S+)$", run.stdout, re.MULTILINE)
        if not match:
            raise RuntimeError(f"gangmargin figure tc printed no {name} in {folder}")
        values[name] = [float(match.group(1)) * scale]
    return values
