"""Command bench `model_spread`: one mismatch sample of VCTL per code and of the array's admittances at each
code's own levels, through the cascade to relative phase per code at 24 GHz."""
import os
import sys

import numpy as np

from . import cascade
from .bench import Corner, Design, centre_index, model_s, print_figure, run_array, run_control, run_coupling
from .spice import SimulationError


def main():
    try:
        corner = Corner()
        structure = Design()
        levels, f, tap, block = run_control(corner)
        _, own = run_array(corner, levels, structure.counts, with_codes=True, with_sweeps=False)
        k = centre_index(f)
        coupling = run_coupling(corner, levels)
        s = model_s(structure, f, own, coupling, levels[:, 0], tap, block)
        phase = cascade.relative_phase(s[:, k, 1, 0])
    except SimulationError as error:
        print(f"model_spread: {error}", file=sys.stderr)
        return 1
    sample = os.environ.get("SIGNOFF_SEED") or "nominal"
    with open(os.path.join(corner.folder, "model_spread.csv"), "w") as handle:
        handle.write("sample,code,vctl_v,phase_deg\n")
        for code, (vctl, value) in enumerate(zip(levels[:, 0], phase)):
            handle.write(f"{sample},{code},{vctl:.6f},{value:.4f}\n")
    print_figure("phase_range_deg", cascade.phase_range(phase))
    times = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in corner.timings.items())
    print(f"# run times: {times}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
