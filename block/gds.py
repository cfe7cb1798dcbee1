import argparse
import os
import sys

import klayout.db as db


def main():
    parser = argparse.ArgumentParser(prog="block/gds.py")
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--lef", action="append", required=True)
    parser.add_argument("--cells", required=True, help="folder of the cells' GDS")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    options = db.LoadLayoutOptions()
    lefdef = options.lefdef_config
    lefdef.map_file = os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.map")
    lefdef.read_lef_with_def = False
    # KLayout looks for relative LEF paths beside the DEF
    lefdef.lef_files = [os.path.abspath(name) for name in args.lef]
    # mode 2 takes every macro from the cells' GDS and never draws a LEF abstract
    lefdef.macro_resolution_mode = 2
    lefdef.macro_layout_files = sorted(
        os.path.abspath(os.path.join(args.cells, name))
        for name in os.listdir(args.cells) if name.endswith(".gds"))

    layout = db.Layout()
    layout.read(args.def_file, options)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit("%s gives %d top cells" % (args.def_file, len(tops)))

    for cell in layout.each_cell():
        if cell.is_ghost_cell():
            sys.exit("no GDS for cell %s" % cell.name)

    # no time stamps, so two runs give equal files
    save = db.SaveLayoutOptions()
    save.gds2_write_timestamps = False
    layout.write(args.out, save)


main()
