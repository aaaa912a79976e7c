"""Pictures of the guides"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from mbale.blocks import dac1, dac2
from mbale.primitives import cap_array, mirror, pair

# Layers drawn, bottom to top, as (layer/datatype, colour, stipple)
LAYERS = [
    ("64/20", 0xe0e0a0, 3, "nwell"),
    ("65/20", 0x40a040, 5, "diff"),
    ("65/44", 0x008080, 5, "tap"),
    ("66/20", 0xd02020, 0, "poly"),
    ("67/20", 0xa0a0ff, 5, "li1"),
    ("68/20", 0x4040c0, 9, "met1"),
    ("69/20", 0xc0a000, 5, "met2"),
    ("70/20", 0x3060ff, 5, "met3"),
    ("89/44", 0x808080, 5, "capm"),
    ("71/20", 0x30c030, 5, "met4"),
    ("72/20", 0xff4040, 9, "met5"),
    ("69/44", 0x800080, 0, "via2"),
    ("70/44", 0x404040, 0, "via3"),
    ("71/44", 0x000000, 0, "via4"),
]

# Layers of the MOS primitives, with their cuts
MOS_LAYERS = LAYERS[:8] + [
    ("66/44", 0x000000, 0, "licon"),
    ("67/44", 0x606060, 0, "mcon"),
    ("68/44", 0x800080, 0, "via"),
    ("69/44", 0xc000c0, 0, "via2"),
]


def picture(layout, cell, window, path, layers=LAYERS, size=(900, 640)):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell(cell.name).cell_index(), index)
    view.max_hier()
    for source, colour, stipple, name in layers:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.zoom_box(db.DBox(*window))
    view.save_image(str(path), *size)
    print(f"wrote {path}")


def main(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    array = dac1.dac1_array(layout)

    # Top left corner of the DAC1 array, with the VTOP exits
    picture(layout, array.cell, (-2, 60, 88, 170), Path(folder) / "dac1_array_top.png")

    # Bottom left corner, with the tracks and the joining bars
    picture(layout, array.cell, (-2, -20, 88, 45), Path(folder) / "dac1_array_bottom.png")

    # Whole DAC1, and the switches and drivers of units 0 and 1
    layout = db.Layout()
    layout.dbu = 0.001
    block = dac1.dac1(layout)
    box = block.cell.dbbox()
    dac1_width = box.width()
    picture(layout, block.cell, (box.left, box.bottom, box.right, box.top), Path(folder) / "dac1.png")
    picture(layout, block.cell, (1, -36, 37, -16), Path(folder) / "dac1_switches.png")

    # Top-plate switches and their local gates at the top right
    picture(layout, block.cell, (158, 140, 200, 156), Path(folder) / "dac1_top_switches.png")

    # Whole DAC2, at the same scale as DAC1
    layout = db.Layout()
    layout.dbu = 0.001
    block = dac2.dac2(layout)
    box = block.cell.dbbox()
    height = round(900 * box.height() / dac1_width)
    picture(layout, block.cell, (box.left, box.bottom, box.right, box.top), Path(folder) / "dac2.png",
            size=(round(900 * box.width() / dac1_width), height))

    # Primitives, each whole
    primitives = [
        ("pair_abab.png", lambda layout: pair.draw(layout, "nfet", 1.0, 0.15, 4, "ABAB")),
        ("pair_abba.png", lambda layout: pair.draw(layout, "nfet", 1.0, 0.15, 8, "ABBA", ring="ptap")),
        ("mirror_1to4.png", lambda layout: mirror.draw(layout, "pfet", 1.0, 0.5, 4, 1)),
        ("cap_array_u4.png", lambda layout: cap_array.draw(layout, "cap_array", 4, 2, 4, 6.0)),
    ]
    for file_name, draw in primitives:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout).cell
        box = cell.dbbox().enlarged(0.5, 0.5)
        height = round(900 * box.height() / box.width())
        chosen = LAYERS if file_name.startswith("cap") else MOS_LAYERS
        picture(layout, cell, (box.left, box.bottom, box.right, box.top), Path(folder) / file_name, chosen,
                (900, height))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "doc/figures"))
