"""DEF + cell GDS -> the block's GDS, with klayout.db.

The DEF is read through the kit's tech LEF and our LEF; each cell's LEF view is replaced by its
layout (build/gds).  Routing goes to the drawing layers (N/0); the block's ports go to both the
drawing layer and the pin layer (N/2), and each port's name is written as text on the layer's
text purpose (N/25), where the kit's LVS reads names.

    merged(def, out, top)      -> the block's GDS for DRC and deep LVS (hierarchical: one cell
                                  per library cell, every placed cell an instance of it)
"""
from pathlib import Path

import klayout.db as db

from ..kit import kit
from ..verify.common import ToolError
from .config import GDS_DIR, ROUTING_GDS


def map_file(path):
    """A KLayout LEF/DEF layer map for the routing stack."""
    L = ["# written by lurdet.flow.merge"]
    for name, num in ROUTING_GDS.items():
        if name.startswith(("Via", "TopVia")):
            L.append(f"{name} VIA,PIN,LEFPIN,NET,SPNET {num} 0")
        else:
            L.append(f"{name} NET,SPNET,VIA,PIN,LEFPIN {num} 0")
            L.append(f"{name} PIN,LEFPIN {num} 2")
            L.append(f"NAME {name}/PIN {num} 25")
    Path(path).write_text("\n".join(L) + "\n")
    return path


def _def_options(lefs, mapf):
    opt = db.LoadLayoutOptions()
    c = opt.lefdef_config
    c.map_file = str(mapf)
    c.lef_files = [str(p) for p in lefs]
    c.read_lef_with_def = False
    c.produce_cell_outlines = False
    c.produce_placement_blockages = False
    c.produce_regions = False
    c.produce_obstructions = False
    c.produce_blockages = False
    c.produce_lef_pins = False      # the cells' own GDS brings their pins
    c.produce_via_geometry = True
    c.produce_routing = True
    c.produce_special_routing = True
    c.produce_pins = True
    c.produce_labels = True
    c.produce_fills = False
    c.dbu = 0.001
    opt.lefdef_config = c
    return opt


def merged(def_path, out, top, lefs, gds_dir=GDS_DIR, run_dir=None):
    def_path, out = Path(def_path), Path(out)
    run_dir = Path(run_dir or out.parent)
    run_dir.mkdir(parents=True, exist_ok=True)
    mapf = map_file(run_dir / "layers.map")
    lay = db.Layout()
    lay.read(str(def_path), _def_options(lefs, mapf))
    t = lay.cell(top)
    if t is None:
        raise ToolError(f"{def_path} holds no design '{top}'")
    # replace each LEF view by the cell's layout
    used = sorted({inst.cell.name for inst in t.each_inst()})
    for name in used:
        c = lay.cell(name)
        if name.startswith("VIA_"):
            continue
        gds = Path(gds_dir) / f"{name}.gds"
        if not gds.exists():
            raise ToolError(f"no layout for placed cell '{name}': {gds} is missing")
        src = db.Layout()
        src.read(str(gds))
        sc = src.cell(name)
        if sc is None:
            raise ToolError(f"{gds} holds no cell '{name}'")
        c.clear()
        c.copy_tree(sc)
    out.parent.mkdir(parents=True, exist_ok=True)
    # keep only what hangs under the top cell
    keep = db.Layout()
    keep.dbu = lay.dbu
    kt = keep.create_cell(top)
    kt.copy_tree(t)
    empty = [c.name for c in keep.each_cell() if c.is_empty() and c.name != top]
    if empty:
        raise ToolError(f"merged block has empty cells: {', '.join(sorted(empty))}")
    keep.write(str(out))
    return out


def port_labels(gds, top):
    """{text: [(layer, datatype)]} of the top cell's labels."""
    lay = db.Layout()
    lay.read(str(gds))
    t = lay.cell(top)
    out = {}
    for li in lay.layer_indexes():
        info = lay.get_info(li)
        for s in t.shapes(li).each(db.Shapes.STexts):
            out.setdefault(s.text.string, []).append((info.layer, info.datatype))
    return out


def lefs():
    from .config import CELL_LEF
    if not CELL_LEF.exists():
        raise ToolError(f"{CELL_LEF} is missing (run `make lef`)")
    return [kit().tech_lef, CELL_LEF]
