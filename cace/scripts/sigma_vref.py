# CACE post-processing of the sigma_vref row: the sigma of vref over its samples
# Written by gangmargin cace from design/bgr.benches.tcl. The sigma is the sample standard deviation, with n - 1.
import statistics


def postprocess(results, conditions):
    values = results.get("vref", [])
    if len(values) < 2:
        raise RuntimeError(f"sigma_vref needs two samples of vref or more, not {len(values)}")
    return {"sigma_vref": [statistics.stdev(values)]}
