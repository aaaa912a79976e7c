"""Switch array of a capacitor DAC"""

import dataclasses

import klayout.db as db

from ..devices import mos
from . import cap_array, guard_ring, logic
from ..tech import LABELS, LAYERS, RULES, nm, rule_nm

# Switches as (width per finger um, length um, fingers)
VREFP_SWITCH = (3.0, 0.15, 6)
VREFN_SWITCH = (3.0, 0.15, 2)
RESET_SWITCH = (5.0, 0.15, 3)
# VX is held by a wide switch for the first tens of ns of PH2 and by a narrow one to its end. Only the narrow
# one opens while the plates hold the code, so little charge is left to split against the code-dependent load
# of VTOP, which the shared reference resistance makes nonlinear in the code.
# The wide switch is a T: two halves in series, and a hold switch that ties their middle node MID to VCMI
# while they are off, so that VTOP's dip in PH1 no longer couples into VX through the 8 fF between the
# terminals of one wide switch.
BOOST_SWITCH = (5.0, 0.15, 8)    # each half
HOLD_SWITCH = (1.0, 0.15, 1)
DUMP_SWITCH = (2.5, 0.15, 1)
# A dummy with source and drain on VX takes back the charge that the narrow switch leaves in VX as it opens;
# its gate is the complement of the narrow switch's gate, both from local inverters on PH2.
DUMMY_SWITCH = (1.4, 0.15, 1)
DELAY_CAP = (4.0, 4.0)   # nfet gate width and length loading the one-shot's delay node, S, D and body on VSS

# Driver gates as (kind, options) for the logic row
INVERTER = {"n_width": 0.42, "p_width": 0.84}
SLOW_INVERTER = {"length": 2.0, "n_width": 0.42, "p_width": 0.42}
DELAY_INVERTER = {"length": 4.0, "n_width": 0.42, "p_width": 0.42}
NAND = {}

# Local gates at the top: MID's hold switch follows NOT GF, the dummy NOT PH2 and the narrow switch PH2 again
TOP_GATES = [
    ("inv", {"A": "GF", "Y": "GFB"}, INVERTER),
    ("inv", {"A": "DB", "Y": "DG"}, INVERTER),
    ("inv", {"A": "PH2", "Y": "DB"}, INVERTER),
]

# Floorplan in nm, the places at the array's right edge and top as offsets from its bounding box
SLOT_X = 3500            # left edge of unit 0's driver
PITCH = 15500            # unit slot pitch
VREFP_X = 300            # VREFP switch diffusion from the slot's left edge
VREFN_X = 8220           # VREFN switch diffusion from the slot's left edge, with the bottom-plate via stack between
RAIL = 2500              # VREFP and VREFN rails on met3
RAIL_SPACE = 600
RAIL_GAP = 1000          # lowest joining bar to the VREFP rail
DEVICE_GAP = 400         # VREFN rail to the switches' drain bars
STRIP_GAP = 500          # drain bars to the substrate strip above them
GATE_CLEAR = 4600        # row's VSS centre line to the far edge of the widest switch diffusion
SEL_DROP = 600           # SEL pads below the row's VSS centre line
SEL_OFFSET = -600        # SEL exit from the slot's left edge
VREFP_GATE = 2300        # GP exit from the slot's left edge
SOURCE_RISER = 800       # met2 from a source bar to its rail
BOTTOM_RISER = 800       # met4 from a drain via stack to the unit's bar
PHASE_X = (1700, 2700)   # PH1 and PH2 risers right of the array, clear of its met3 by capm.11
PHASE_STEP = 1000        # PH2's run above PH1's
TOP_X = -35425           # leftmost top-plate switch's diffusion left of the array's right edge, under the VTOP bar
TOP_DIFF_Y = -1205       # bottom of every top-plate switch's diffusion, below the array's top
TOP_GAP = 1600           # between the top-plate switches, for the VTOP via stack
TOP_SPACE = 800          # between the taps of two top-plate switches, for psdm.1
VCMI_Y = -3600           # met3 from the hold switch to the reset switch's VCMI bar, below the terminal bars
RUN_STEP = 600           # between the met3 runs of the local gates' outputs
GATES_GAP = 3500         # local gate row's right gate to the leftmost top-plate switch's diffusion
VDD_RISER = (1100, 2700) # VDD on met5 up the right edge, m5.2 clear of the array's met5
VDD_RUN = 1600           # bottom of VDD's met5 run above the array's top, m5.2 clear of the VTOP bar
BOOST_X = -4000          # one-shot row from the right end of the last switch slot, right of its devices
BOOST_RISER = 700        # GF on met4 from the one-shot row to the boost switch, right of the array
CAP_X = 500              # delay capacitor above the one-shot row, from the row's left
RING_WIDTH = 0.6
LANDING = (370, 280)     # met2 under a via2 on a row track
STUB_HALF = 200          # half width of a met1 tie
GF_WIDTH = 400           # GF's met4 riser, kept m4.2 clear of the array's right edge
CAP_RISE = 450           # capacitor's body bar above the one-shot row's VSS rail, its contacts clear of the rail's

# Cut size, spacing, and enclosure by the lower and upper metal, by rule name
VIAS = {
    1: ("via", "via.1a", "via.2", "via.5a", "m2.5"),
    2: ("via2", "via2.1a", "via2.2", "via2.4a", "via2.5"),
    3: ("via3", "via3.1", "via3.2", "via3.5", "m4.3"),
    4: ("via4", "via4.1", "via4.2", "via4.4", "m5.3"),
}
METALS = {1: "met1", 2: "met2", 3: "met3", 4: "met4", 5: "met5"}
LEAST_AREA = {3: "m3.6", 4: "m4.4a"}


def via_rules(level):
    """(layer, cut size, spacing, lower enclosure, upper enclosure) of the via above metal level, in nm."""
    name, *rules = VIAS[level]
    return (name, *(rule_nm(rule) for rule in rules))


@dataclasses.dataclass
class Block:
    """A drawn DAC: its cell, port boxes {net: (metal, box)}, the array, and the placed bottom-plate switch
    boxes {unit: (VREFP diffusion, VREFN diffusion)} in nm."""

    cell: db.Cell
    pins: dict
    array: cap_array.Array
    switches: dict
    ring: guard_ring.Ring
    unit_farads: float = 0.0


def box(shapes, layer, left, bottom, right, top):
    shape = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
    shapes[layer].insert(shape)
    return shape


def snap(value):
    return value - value % 5


def cut_spans(middle, count, size, space):
    """(low, high) spans of count cuts centred on middle."""
    width = count * size + (count - 1) * space
    first = snap(middle - width // 2)
    return [(first + index * (size + space), first + index * (size + space) + size) for index in range(count)]


def pad(level, columns=1, rows=1, lowest=1, highest=5):
    """(width, height) of the metal at level around the cuts of the vias above and below it, within a stack
    from metal lowest to metal highest."""
    width = height = 0
    for via_level, enclosure_index in ((level - 1, 4), (level, 3)):
        if not lowest <= via_level < highest:
            continue
        via = via_rules(via_level)
        size, space, enclosure = via[1], via[2], via[enclosure_index]
        width = max(width, columns * size + (columns - 1) * space + 2 * enclosure)
        height = max(height, rows * size + (rows - 1) * space + 2 * enclosure)
    least = round(RULES[LEAST_AREA[level]] * 1e6) if level in LEAST_AREA else 0
    while width * height < least:
        width, height = width + 10, height + 10
    return width, height


def stack(shapes, x, y, lowest, highest, columns=1, rows=1):
    """Vias from metal lowest to metal highest at (x, y), with a pad on every metal between."""
    for level in range(lowest, highest + 1):
        width, height = pad(level, columns, rows, lowest, highest)
        box(shapes, METALS[level], x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)
    for level in range(lowest, highest):
        name, size, space = via_rules(level)[:3]
        for low_x, high_x in cut_spans(x, columns, size, space):
            for low_y, high_y in cut_spans(y, rows, size, space):
                box(shapes, name, low_x, low_y, high_x, high_y)


def exit_via(shapes, x, track_y):
    """via2 from a row track up to a met3 pad, on a met2 landing that keeps m2.2 to the next track."""
    half_width, half_height = LANDING[0] // 2, LANDING[1] // 2
    box(shapes, "met2", x - half_width, track_y - half_height, x + half_width, track_y + half_height)
    size = via_rules(2)[1] // 2
    box(shapes, "via2", x - size, track_y - size, x + size, track_y + size)
    width = pad(3)[0] // 2
    box(shapes, "met3", x - width, track_y - width, x + width, track_y + width)


def riser(shapes, layer, x, low, high, width):
    return box(shapes, layer, x - width // 2, low, x + width // 2, high)


def label(layout, cell, metal, net, shape):
    """A port label on a copy of its metal in the top cell, which is where Magic reads ports."""
    cell.shapes(layout.layer(*LAYERS[metal])).insert(shape)
    centre = shape.center()
    cell.shapes(layout.layer(*LABELS[metal])).insert(db.Text(net, db.Trans(snap(centre.x), snap(centre.y))))


def alternate(fingers):
    """Slot nets D, S, D and so on, so that the drain bar is the nearer one."""
    return ["D" if index % 2 == 0 else "S" for index in range(fingers + 1)]


def driver_gates(units):
    """Gates of the logic row for the units, each slot's first gate at its row-local x, and the phase generator
    at the right end."""
    gates = []
    for unit in range(units):
        slot = unit * PITCH
        gates += [
            ("inv", {"A": f"SEL{unit}", "Y": f"SELB{unit}"}, {**INVERTER, "at": slot}),
            ("nand2", {"A": "P2D", "B": f"SEL{unit}", "Y": f"GP{unit}"}, NAND),
            ("nand2", {"A": "P2D", "B": f"SELB{unit}", "Y": f"HOLDB{unit}"}, NAND),
            ("nand2", {"A": f"HOLDB{unit}", "B": "P1DB", "Y": f"GN{unit}"}, NAND),
        ]
    gates += [
        ("inv", {"A": "PH1", "Y": "D1B"}, SLOW_INVERTER),
        ("inv", {"A": "D1B", "Y": "D1"}, INVERTER),
        ("nand2", {"A": "PH1", "B": "D1", "Y": "P1DB"}, NAND),
        ("inv", {"A": "PH2", "Y": "D2B"}, SLOW_INVERTER),
        ("inv", {"A": "D2B", "Y": "D2"}, INVERTER),
        ("nand2", {"A": "PH2", "B": "D2", "Y": "P2DB"}, NAND),
        ("inv", {"A": "P2DB", "Y": "P2D"}, INVERTER),
    ]
    return gates


def boost_gates():
    """One-shot of the boost switch: GF follows PH2 up and falls when the delay node CD has charged."""
    return [
        ("inv", {"A": "PH2", "Y": "PH2B"}, INVERTER),
        ("inv", {"A": "PH2B", "Y": "CD"}, DELAY_INVERTER),
        ("inv", {"A": "CD", "Y": "DLYB"}, INVERTER),
        ("nand2", {"A": "PH2", "B": "DLYB", "Y": "GFB"}, NAND),
        ("inv", {"A": "GFB", "Y": "GF"}, INVERTER),
    ]


def draw(layout, prefix, units, rows, columns, side, reset=RESET_SWITCH, dump=DUMP_SWITCH, dummy=DUMMY_SWITCH):
    """A whole DAC of units capacitors in a cell named prefix: its array of columns x rows half-units of side um
    capm, the switch row below it, the top-plate switches at its top right, and a p-tap ring. Every subcell's name
    starts with the prefix. reset, dump and dummy size the VCMI switch, the narrow VX switch and its dummy as
    (width per finger um, length um, fingers), one finger for the last two."""
    cell = layout.create_cell(prefix)
    shapes = {layer: cell.shapes(layout.layer(*number)) for layer, number in LAYERS.items()}

    # Array with its joining bars
    array = cap_array.draw(layout, f"{prefix}_caps", units, rows, columns, side, labels=False)
    cell.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))
    bars = {unit: array.pins[f"BOT{unit}"][1] for unit in range(units)}
    lowest = min(bar.bottom for bar in bars.values())

    # Places at the array's right edge and top, and right of the last switch slot
    array_right, array_top = array.cell.bbox().right, array.cell.bbox().top
    phase_x = tuple(array_right + offset for offset in PHASE_X)
    vdd_riser = tuple(array_right + offset for offset in VDD_RISER)
    boost_riser = array_right + BOOST_RISER
    top_left, top_diff_y = array_right + TOP_X, array_top + TOP_DIFF_Y
    vcmi_y, vdd_run = array_top + VCMI_Y, array_top + VDD_RUN
    boost_x = SLOT_X + units * PITCH + BOOST_X
    cap_x = boost_x + CAP_X

    # Switch devices, drawn once and mirrored so their gates face the row, each with its drain bar nearest
    vrefp_switch = mos.draw(layout, "pfet", *VREFP_SWITCH, contacts=alternate(VREFP_SWITCH[2]), tap=False,
                            name=f"{prefix}_vrefp_switch")
    vrefn_switch = mos.draw(layout, "nfet", *VREFN_SWITCH, contacts=alternate(VREFN_SWITCH[2]), tap=False,
                            name=f"{prefix}_vrefn_switch")
    far = vrefp_switch.pins["S"][1].bottom
    vrefn_x = VREFN_X

    # Reference rails over the whole switch row
    rail_right = SLOT_X + (units - 1) * PITCH + vrefn_x + vrefn_switch.diff.width()
    vrefp = box(shapes, "met3", SLOT_X, lowest - RAIL_GAP - RAIL, rail_right, lowest - RAIL_GAP)
    vrefn = box(shapes, "met3", SLOT_X, vrefp.bottom - RAIL_SPACE - RAIL, rail_right, vrefp.bottom - RAIL_SPACE)
    edge = vrefn.bottom - DEVICE_GAP + far
    row_y = edge - max(vrefp_switch.diff.height(), vrefn_switch.diff.height()) - GATE_CLEAR

    # Logic row
    gates = driver_gates(units)
    row_exits = {}
    for unit in range(units):
        slot = unit * PITCH
        gn_x = vrefn_x + snap(vrefn_switch.pins["G"][1].center().x)
        row_exits[f"SEL{unit}"] = [slot + SEL_OFFSET]
        row_exits[f"GP{unit}"] = [slot + VREFP_GATE]
        row_exits[f"GN{unit}"] = [slot + gn_x]
    row_exits["PH1"] = [phase_x[0] - SLOT_X]
    row_exits["PH2"] = [phase_x[1] - SLOT_X]
    # The slow inverters' short outputs reach only the lower tracks, so their nets are placed ahead of the phases
    order = ("P1DB", "P2D", "D1B", "D2B", "D1", "D2", "P2DB")
    row = logic.draw(layout, f"{prefix}_drivers", gates, nets=order, external=("P1DB", "P2D"), exits=row_exits)
    cell.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(SLOT_X, row_y)))

    def track_y(net):
        return row_y + row.tracks[net].center().y

    # Bottom-plate switches of every unit
    pins, switches = {}, {}
    for unit in range(units):
        slot = SLOT_X + unit * PITCH
        placed = {}
        for name, device, offset in (("p", vrefp_switch, VREFP_X), ("n", vrefn_switch, vrefn_x)):
            trans = db.Trans(slot + offset, edge) * db.Trans.M0
            cell.insert(db.CellInstArray(device.cell.cell_index(), trans))
            placed[name] = {pin: metal_box.transformed(trans) for pin, (_, metal_box) in device.pins.items()}
            placed[name]["diff"] = device.diff.transformed(trans)
        switches[unit] = (placed["p"]["diff"], placed["n"]["diff"])

        # Well over the VREFP switch down to the row's n-well
        well = rule_nm("difftap.8")
        diff = placed["p"]["diff"]
        box(shapes, "nwell", diff.left - well, row_y + logic.HEIGHT, diff.right + well, diff.top + well)

        # Drains joined, and up to the unit's bar on met4
        drain_p, drain_n = placed["p"]["D"], placed["n"]["D"]
        box(shapes, "met2", drain_p.right - 100, drain_p.bottom, drain_n.left + 100, drain_p.top)
        bottom_x = snap((drain_p.right + drain_n.left) // 2)
        bottom_y = snap(drain_p.center().y)
        stack(shapes, bottom_x, bottom_y, 2, 4, columns=2)
        bar = bars[unit]
        riser(shapes, "met4", bottom_x, bottom_y, bar.top, BOTTOM_RISER)
        reach = BOTTOM_RISER // 2 + 100
        box(shapes, "met3", min(bar.left, bottom_x - reach), bar.bottom, max(bar.right, bottom_x + reach), bar.top)
        for low_x, high_x in cut_spans(bottom_x, 2, 200, 200):
            for low_y, high_y in cut_spans(bar.center().y, 1, 200, 200):
                box(shapes, "via3", low_x, low_y, high_x, high_y)

        # Sources up to their rails on met2
        for name, rail in (("p", vrefp), ("n", vrefn)):
            source = placed[name]["S"]
            x = placed[name]["diff"].left + 600 if name == "p" else snap(source.center().x)
            middle = snap(rail.center().y)
            riser(shapes, "met2", x, source.bottom, middle + 300, SOURCE_RISER)
            for low_x, high_x in cut_spans(x, 2, 200, 200):
                box(shapes, "via2", low_x, middle - 100, high_x, middle + 100)

        # Gates from their row tracks up on met3
        for name, net in (("p", f"GP{unit}"), ("n", f"GN{unit}")):
            x = SLOT_X + row_exits[net][0]
            gate = placed[name]["G"]
            gate_y = snap(gate.center().y)
            exit_via(shapes, x, track_y(net))
            riser(shapes, "met3", x, track_y(net), gate_y, pad(3)[0])
            stack(shapes, x, gate_y, 1, 3)

        # Selection input down below the row
        x = SLOT_X + row_exits[f"SEL{unit}"][0]
        exit_via(shapes, x, track_y(f"SEL{unit}"))
        pins[f"SEL{unit}"] = ("met3", riser(shapes, "met3", x, row_y - SEL_DROP - 300, track_y(f"SEL{unit}"), pad(3)[0]))

    # Top-plate switches, left to right: the dummy, the narrow VX switch, the T-switch's VX half, its hold switch,
    # its VTOP half, VTOP's via stack and the reset switch. The first net of each device's contacts takes the
    # upper terminal bar, so that neighbours share a net on one bar level: VX (X) and the halves' outer nets (A)
    # above, MID (M) below. The narrow switch's VTOP (T) drops below to its own stack, the reset switch's VCMI (V)
    # is below, and the hold switch's VCMI, above, reaches it on met3.
    taps = 2 * (mos.TAP_GAP + mos.TAP_WIDTH)
    half_nets = ["A" if index % 2 == 0 else "M" for index in range(BOOST_SWITCH[2] + 1)]
    half = mos.draw(layout, "nfet", *BOOST_SWITCH, contacts=half_nets, name=f"{prefix}_boost_half")
    top_devices = [
        ("dummy", mos.draw(layout, "nfet", *dummy, contacts=["X", "X"], name=f"{prefix}_dummy_switch")),
        ("dump", mos.draw(layout, "nfet", *dump, contacts=["X", "T"], name=f"{prefix}_dump_switch")),
        ("vx_half", half),
        ("hold", mos.draw(layout, "nfet", *HOLD_SWITCH, contacts=["V", "M"], name=f"{prefix}_hold_switch")),
        ("vtop_half", half),
        ("reset", mos.draw(layout, "nfet", *reset, contacts=[("A", "V")[index % 2] for index in range(reset[2] + 1)],
                           name=f"{prefix}_reset_switch")),
    ]
    placed, x = {}, top_left
    for key, device in top_devices:
        trans = db.Trans(x, top_diff_y)
        cell.insert(db.CellInstArray(device.cell.cell_index(), trans))
        placed[key] = {pin: metal_box.transformed(trans) for pin, (_, metal_box) in device.pins.items()}
        placed[key]["diff"] = device.diff.transformed(trans)
        x += device.diff.width() + taps + TOP_SPACE + (TOP_GAP if key == "vtop_half" else 0)
    dummy, dump, vx_half, hold = placed["dummy"], placed["dump"], placed["vx_half"], placed["hold"]
    vtop_half, reset = placed["vtop_half"], placed["reset"]
    upper, lower = dump["X"], dump["T"]

    # VX on the upper bars of the dummy, the narrow switch and the VX half, MID on the lower bars of both halves
    vx_bar = box(shapes, "met2", dummy["X"].left, upper.bottom, vx_half["A"].right, upper.top)
    box(shapes, "met2", vx_half["M"].right - 100, lower.bottom, vtop_half["M"].left + 100, lower.top)

    # VTOP: the VTOP half and the reset switch on the upper bars and a stack up to the VTOP bar between them, and the
    # narrow switch on its lower bar, carried left to a stack between it and the dummy
    top_x = snap((vtop_half["diff"].right + reset["diff"].left) // 2)
    box(shapes, "met2", vtop_half["A"].right - 100, upper.bottom, reset["A"].left + 100, upper.top)
    stack(shapes, top_x, snap(upper.center().y), 2, 5, columns=3)
    dump_stack_x = snap((dummy["diff"].right + dump["diff"].left) // 2)
    box(shapes, "met2", dump_stack_x, lower.bottom, dump["T"].right, lower.top)
    stack(shapes, dump_stack_x, snap(lower.center().y), 2, 5)
    vtop = array.pins["VTOP"][1]
    box(shapes, "met5", vtop.right - 1000, vtop.bottom, top_x + pad(5, 3)[0] // 2, vtop.top)

    # VCMI from the hold switch's upper bar down on met3, below every bar, and up to the reset switch's lower bar
    hold_x = snap(hold["V"].center().x)
    reset_v_x = snap(reset["V"].right - 500)
    width = pad(3)[0]
    exit_via(shapes, hold_x, snap(upper.center().y))
    exit_via(shapes, reset_v_x, snap(lower.center().y))
    riser(shapes, "met3", hold_x, vcmi_y - width // 2, snap(upper.center().y), width)
    box(shapes, "met3", hold_x - width // 2, vcmi_y - width // 2, reset_v_x + width // 2, vcmi_y + width // 2)
    riser(shapes, "met3", reset_v_x, vcmi_y - width // 2, snap(lower.center().y), width)

    # Bodies joined, the dummy's one level higher because it has a single terminal bar
    body = vtop_half["B"]
    box(shapes, "met1", dummy["B"].right - 100, body.bottom, dump["B"].left + 100, dummy["B"].top)
    box(shapes, "met1", dump["B"].right - 100, body.bottom, reset["B"].left + 100, body.top)
    pins["VX"] = ("met2", vx_bar)
    pins["VCMI"] = ("met2", reset["V"])

    # Local gates left of the switches, on their own VSS rail and a VDD rail fed from the right edge on met5
    gates_width = logic.draw(db.Layout(), "measure", TOP_GATES).width
    gates_x = top_left - GATES_GAP - gates_width
    gates_y = vdd_run + 800 - logic.HEIGHT
    gf_x, ph2_x, vdd_x = gates_x - 1300, gates_x - 2300, gates_x - 4000
    out_x = {"GFB": gates_width + 800, "DG": gates_width + 1600, "DB": gates_width + 2400}
    gate_exits = {"GF": [gf_x - gates_x], "PH2": [ph2_x - gates_x], **{net: [x] for net, x in out_x.items()}}
    gates_row = logic.draw(layout, f"{prefix}_top_gates", TOP_GATES, exits=gate_exits)
    cell.insert(db.CellInstArray(gates_row.cell.cell_index(), db.Trans(gates_x, gates_y)))

    def gate_track_y(net):
        return gates_y + gates_row.tracks[net].center().y

    # Local gate outputs up on met3 to their runs, and over to their switches' gates: the leftmost exit runs
    # highest and reaches the farthest gate, so that no run crosses another's riser
    top_gate_y = snap(reset["G"].center().y)
    outputs = (("GFB", hold, 2), ("DG", dump, 1), ("DB", dummy, 0))
    for net, target, level in outputs:
        x = gates_x + out_x[net]
        run_y = vdd_run + 600 + level * RUN_STEP
        gate_x, gate_y = snap(target["G"].center().x), snap(target["G"].center().y)
        exit_via(shapes, x, gate_track_y(net))
        riser(shapes, "met3", x, gate_track_y(net), run_y + 150, 300)
        box(shapes, "met3", x - 150, run_y - 150, gate_x + 150, run_y + 150)
        riser(shapes, "met3", gate_x, gate_y, run_y + 150, 300)
        stack(shapes, gate_x, gate_y, 1, 3)

    # The local rails: VSS down to the switches' body bars, VDD left to its stack from the met5 run
    rail_half = logic.RAIL // 2
    gates_right = gates_x + gates_width + logic.GATE_SPACE // 2
    box(shapes, "met1", gates_right - 200, body.bottom, gates_right + 300, gates_y + rail_half)
    box(shapes, "met1", gates_right - 200, body.bottom, dummy["B"].left + 100, dummy["B"].top)
    vdd_y = gates_y + logic.HEIGHT
    box(shapes, "met1", vdd_x - 300, vdd_y - rail_half, gates_x, vdd_y + rail_half)
    stack(shapes, vdd_x, vdd_y, 1, 5)
    box(shapes, "met5", vdd_x - pad(5)[0] // 2, vdd_run, vdd_riser[1], vdd_run + 1600)

    # The T-switch's gates on GF's met4 run, which goes on to the local gates' GF input
    for half in (vx_half, vtop_half):
        stack(shapes, snap(half["G"].center().x), snap(half["G"].center().y), 1, 4)
    exit_via(shapes, gf_x, gate_track_y("GF"))
    riser(shapes, "met3", gf_x, gate_track_y("GF"), top_gate_y, pad(3)[0])
    stack(shapes, gf_x, top_gate_y, 3, 4)

    # PH1 from its riser over to the reset switch's gate, PH2 over to the local gates' input
    for index, (net, target_x, target_y) in enumerate((("PH1", snap(reset["G"].center().x), top_gate_y),
                                                       ("PH2", ph2_x, gate_track_y("PH2")))):
        x = phase_x[index]
        run_y = top_gate_y + index * PHASE_STEP
        width = pad(3)[0]
        exit_via(shapes, x, track_y(net))
        pins[net] = ("met3", riser(shapes, "met3", x, track_y(net), run_y + width // 2, width))
        box(shapes, "met3", target_x - width // 2, run_y - width // 2, x + width // 2, run_y + width // 2)
        riser(shapes, "met3", target_x, target_y - width // 2, run_y + width // 2, width)
        if net == "PH1":
            stack(shapes, target_x, target_y, 1, 3)
        else:
            exit_via(shapes, target_x, target_y)

    # One-shot row above the driver row's right end, mirrored so that the two share the VDD rail
    cap = mos.draw(layout, "nfet", *DELAY_CAP, 1, contacts=["S", "S"], name=f"{prefix}_delay_cap")
    cd_x = cap_x + snap(cap.pins["G"][1].center().x)
    boost_exits = {"PH2": [phase_x[1] - boost_x], "GF": [boost_riser - boost_x], "CD": [cd_x - boost_x]}
    shot = logic.draw(layout, f"{prefix}_one_shot", boost_gates(), exits=boost_exits, rails=("VSS",))
    shot_y = row_y + 2 * logic.HEIGHT
    cell.insert(db.CellInstArray(shot.cell.cell_index(), db.Trans(boost_x, shot_y) * db.Trans.M0))

    def shot_track_y(net):
        return shot_y - shot.tracks[net].center().y

    # PH2 from its riser, and GF up the right side on met4 and left over the T-switch's gates to the local gates
    exit_via(shapes, phase_x[1], shot_track_y("PH2"))
    exit_via(shapes, boost_riser, shot_track_y("GF"))
    stack(shapes, boost_riser, shot_track_y("GF"), 3, 4)
    width = GF_WIDTH
    riser(shapes, "met4", boost_riser, shot_track_y("GF"), top_gate_y + width // 2, width)
    box(shapes, "met4", gf_x - width // 2, top_gate_y - width // 2, boost_riser + width // 2, top_gate_y + width // 2)

    # VDD from the driver row's rail up the right edge on met5, clear of the phase and GF risers below it
    vdd_rail = row_y + logic.HEIGHT
    vdd_bottom_x = vdd_riser[0] - 5000
    box(shapes, "met1", SLOT_X + row.width, vdd_rail - logic.RAIL // 2, vdd_bottom_x + 300, vdd_rail + logic.RAIL // 2)
    stack(shapes, vdd_bottom_x, vdd_rail, 1, 5)
    box(shapes, "met5", vdd_bottom_x - pad(5)[0] // 2, vdd_rail - 800, vdd_riser[1], vdd_rail + 800)
    box(shapes, "met5", vdd_riser[0], vdd_rail - 800, vdd_riser[1], vdd_run + 1600)

    # Delay capacitor above the one-shot row, its body bar bridged down to the row's VSS rail and its source bar
    # tied down to that bar between the two contact columns
    body = cap.pins["B"][1]
    cap_y = shot_y + CAP_RISE - body.center().y
    cell.insert(db.CellInstArray(cap.cell.cell_index(), db.Trans(cap_x, cap_y)))
    cap_pins = {pin: metal_box.transformed(db.Trans(cap_x, cap_y)) for pin, (_, metal_box) in cap.pins.items()}
    box(shapes, "met1", cap_pins["B"].left, shot_y, cap_pins["B"].right, cap_pins["B"].top)
    source = cap_pins["S"]
    tie_x = snap(cap_x + cap.diff.center().x)
    stack(shapes, tie_x, snap(source.center().y), 1, 2)
    box(shapes, "met1", tie_x - STUB_HALF, cap_pins["B"].bottom, tie_x + STUB_HALF, snap(source.center().y))

    # CD from its track up to the capacitor's gate
    gate = cap_pins["G"]
    exit_via(shapes, cd_x, shot_track_y("CD"))
    riser(shapes, "met3", cd_x, shot_track_y("CD"), snap(gate.center().y), pad(3)[0])
    stack(shapes, cd_x, snap(gate.center().y), 1, 3)
    shot_right = boost_x + shot.width + logic.GATE_SPACE // 2

    # Guard ring around everything drawn
    ring = guard_ring.draw(layout, cell.bbox(), "ptap", RING_WIDTH, name=f"{prefix}_ring")
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    inside = ring.tap.enlarged(-nm(RING_WIDTH), -nm(RING_WIDTH))
    band_left = ring.tap.left + (inside.left - ring.tap.left) // 2
    band = inside.left - ring.tap.left

    # Tie the row's VSS rail, the top-plate switch bodies and the dummies to the ring
    rail_half = logic.RAIL // 2
    row_left, row_right = SLOT_X - logic.GATE_SPACE // 2, SLOT_X + row.width + logic.GATE_SPACE // 2
    box(shapes, "met1", inside.left - band // 2, row_y - rail_half, row_left + 100, row_y + rail_half)
    box(shapes, "met1", row_right - 100, row_y - rail_half, inside.right + band // 2, row_y + rail_half)
    box(shapes, "met1", reset["B"].right - 100, reset["B"].bottom, inside.right + band // 2, reset["B"].top)
    box(shapes, "met1", shot_right - 100, shot_y - rail_half, inside.right + band // 2, shot_y + rail_half)
    dummies = array.pins["VSS"][1]
    stack_x = snap(band_left)
    stack_y = snap(dummies.center().y)
    stack(shapes, stack_x, stack_y, 1, 4)
    box(shapes, "met4", stack_x - 300, dummies.bottom, dummies.right, dummies.top)

    # Substrate strip above the switches, since the row's n-well cuts the NMOS switches off from its VSS taps
    strip_y = edge - far + STRIP_GAP + logic.TAP // 2
    logic.draw_rail(shapes, SLOT_X, rail_right, strip_y, "psdm")
    box(shapes, "met1", inside.left - band // 2, strip_y - rail_half, inside.right + band // 2, strip_y + rail_half)

    # Supplies and references
    pins["VREFP"] = ("met3", vrefp)
    pins["VREFN"] = ("met3", vrefn)
    pins["VDD"] = ("met1", db.Box(row_left, row_y + logic.HEIGHT - rail_half, row_right, row_y + logic.HEIGHT + rail_half))
    pins["VSS"] = ("met1", db.Box(row_left, row_y - rail_half, row_right, row_y + rail_half))
    for net, (metal, shape) in pins.items():
        label(layout, cell, metal, net, shape)
    return Block(cell, pins, array, switches, ring)
