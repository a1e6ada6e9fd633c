# CACE post-processing of the benches whose figures gangmargin figure reads
# Written by gangmargin cace from design/bgr.benches.tcl. It runs gangmargin figure on the run folder, as signoff's post
# script does, and hands CACE each figure in SI units.
import os
import re
import subprocess

POSTS = {
    "tc": {"tc": {"tc_ppm": 1e-6}},
    "startup": {"startup": {"t_start_us": 1e-6}},
}


def postprocess(results, conditions):
    bench = conditions["filename"]
    if bench not in POSTS:
        raise RuntimeError(f"no post figures for the bench {bench}")
    folder = conditions["simpath"]
    tool = os.path.join(os.environ["CACE_ROOT"], "gangmargin", "bin", "gangmargin")
    values = {}
    for kind, figures in POSTS[bench].items():
        run = subprocess.run(["tclsh", tool, "figure", kind, "-dir", folder], capture_output=True, text=True)

        # Keep what the reader printed beside the run
        with open(os.path.join(folder, "figure.txt"), "a") as output:
            output.write(run.stdout + run.stderr)
        if run.returncode != 0:
            raise RuntimeError(f"gangmargin figure {kind} failed in {folder}: {run.stderr.strip()}")

        for name, scale in figures.items():
            match = re.search(rf"^{name} = (\S+)$", run.stdout, re.MULTILINE)
            if not match:
                raise RuntimeError(f"gangmargin figure {kind} printed no {name} in {folder}")
            values[name] = [float(match.group(1)) * scale]
    return values
