# DAC1 switch driver waveforms

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from mbale.checks import switching

NS = 1e-9

# Show the first PH2 rise from a little before to past every turn-on delay
ZOOM_NS = (-5.0, 15.0)


def pick_units(waves, rise):
    # Take one unit that the first PH2 selects and one that it leaves, each with its BOT written
    middle = np.max(waves["ph1"]) / 2
    chosen, left = None, None
    for unit in range(switching.UNITS):
        if f"xdut.bot{unit}" not in waves:
            continue
        high = switching.value_at(waves["time"], waves[f"sel{unit}"], rise) > middle
        if high and chosen is None:
            chosen = unit
        if not high and left is None:
            left = unit
    if chosen is None or left is None:
        raise switching.WaveformError("need BOT of one selected and one unselected unit")
    return chosen, left


def main(source, target):
    waves = switching.read_waveforms(source)
    print(f"read {waves['time'].size} samples from {source}")
    vdd = float(np.max(waves["ph1"]))
    second = switching.phases(waves["time"], waves["ph2"], vdd)
    if not second:
        raise switching.WaveformError("PH2 never rises through half of VDD")
    rise = second[0][0]
    chosen, left = pick_units(waves, rise)
    print(f"drawing unit {chosen} (selected) and unit {left} (not selected) at PH2 {rise / NS:.2f} ns")

    # Lay out one row per signal group, the whole run left and the first PH2 rise right
    time = waves["time"] / NS
    rows = [
        ("clocks", [("PH1", waves["ph1"]), ("PH2", waves["ph2"])]),
        ("GP", [(f"unit {chosen}", waves[switching.gate(chosen, "gp")]),
                (f"unit {left}", waves[switching.gate(left, "gp")])]),
        ("GN", [(f"unit {chosen}", waves[switching.gate(chosen, "gn")]),
                (f"unit {left}", waves[switching.gate(left, "gn")])]),
        ("BOT", [(f"unit {chosen}", waves[f"xdut.bot{chosen}"]),
                 (f"unit {left}", waves[f"xdut.bot{left}"])]),
        ("VTOP", [("VTOP", waves["xdut.vtop"])]),
    ]
    figure, axes = plt.subplots(
        len(rows), 2, sharex="col", sharey="row", figsize=(11, 9),
        gridspec_kw={"width_ratios": [2, 1]},
    )
    for (label, traces), (whole, zoom) in zip(rows, axes):
        for name, values in traces:
            whole.plot(time, values, linewidth=0.8, label=name)
            zoom.plot(time, values, linewidth=0.8, label=name)
        whole.set_ylabel(f"{label} (V)")
        whole.grid(alpha=0.3)
        zoom.grid(alpha=0.3)
        zoom.legend(loc="upper right", fontsize="small")

    # Mark the first PH2 rise
    start = rise / NS
    for _, zoom in axes:
        zoom.axvline(start, color="grey", linestyle=":", linewidth=0.8)
    axes[-1][0].set_xlabel("time (ns)")
    axes[-1][1].set_xlabel("time (ns)")
    axes[-1][1].set_xlim(start + ZOOM_NS[0], start + ZOOM_NS[1])
    axes[0][0].set_title("whole run")
    axes[0][1].set_title("first PH2 rise")

    figure.tight_layout()
    figure.savefig(target, dpi=120)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/figures/switch_check.py WAVEFORMS PNG")
    try:
        main(sys.argv[1], sys.argv[2])
    except switching.WaveformError as error:
        sys.exit(f"switch_check figure: {error}")
