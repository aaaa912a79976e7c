"""Settle bench on edited copies of the extracted dac1

Runs the deck of one `signoff sim signoff/dac1.toml settle` run folder again on copies of its extracted netlist,
each with one edit, for the hand checks and the planted timing faults of the DAC1 datasheet (Settling). You run

    signoff sim signoff/dac1.toml settle --corner tt,ff_hot --at rcmi=1m
    python3 doc/figures/settle_variants.py build/signoff/dac1.sim.settle/spec/settle/ff_hot_rcmi_1m build/variants

and it prints the period charge, step_fc, ph1_excursion_fc, settle_ns and vtop_min_v of every variant. With rcmi=1m VCMI is ideal,
as for the datasheet's variants. The tool's start-up file, which sets ngbehavior=hsa, is copied from the run's spice folder.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

FIGURES = ("period_charge_fc", "step_fc", "ph1_excursion_fc", "settle_ns", "vtop_min_v")


def comment(pattern):
    """An edit that comments out every netlist line that matches pattern."""
    def edit(text):
        text, count = re.subn(pattern, lambda match: "* " + match.group(0), text, flags=re.M)
        if count == 0:
            raise SystemExit(f"no line matches {pattern!r}")
        return text
    return edit


def gate(device, old, new):
    """An edit that moves the gate of the device line matching device from net old to net new."""
    def edit(text):
        text, count = re.subn(rf"^(X\d+ {device[0]}) {old} ({device[1]} )", rf"\1 {new} \2", text, flags=re.M)
        if count == 0:
            raise SystemExit(f"no device {device} with its gate on {old}")
        return text
    return edit


DUMMY = ("VX", "VX")
HOLD = ("mid", "VCMI")
VARIANTS = {
    "drawn": lambda text: text,
    "dummy_held": gate(DUMMY, "db", "VSS"),
    "dummy_in_phase": gate(DUMMY, "db", "dg"),
    "hold_off": gate(HOLD, "gfb", "VSS"),
    "hold_on_gf": gate(HOLD, "gfb", "gf"),
    "no_vx_vtop_wire": comment(r"^Cw\d+ VX vtop \S+$"),
    "no_vx_half": comment(r"^X\d+ (mid gf VX|VX gf mid) .*$"),
}


def main(run, out):
    run, out = Path(run), Path(out)
    startup = run.parents[2] / "spice" / ".spiceinit"
    for path in (run / "run.sp", run / "cells.spice", startup):
        if not path.is_file():
            raise SystemExit(f"missing {path}")
    print("variant           " + " ".join(f"{name:>16}" for name in FIGURES))
    for name, edit in VARIANTS.items():
        folder = out / run.name / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(run / "run.sp", folder / "run.sp")
        shutil.copy(startup, folder / ".spiceinit")
        (folder / "cells.spice").write_text(edit((run / "cells.spice").read_text()))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "run.log").write_text(done.stdout + done.stderr)
        values = []
        for figure in FIGURES:
            match = re.search(rf"^{figure} = (\S+)\s*$", done.stdout, re.M)
            if done.returncode != 0 or not match:
                raise SystemExit(f"{name}: no {figure} in {folder / 'run.log'}")
            values.append(float(match.group(1)))
        print(f"{name:<17} " + " ".join(f"{value:>16.4f}" for value in values))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: settle_variants.py RUN_FOLDER OUT_FOLDER")
    sys.exit(main(*sys.argv[1:]))
