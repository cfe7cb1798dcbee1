# rows of each cell for the kit's DRC deck
# usage: $PYTHON_EXE tests/rows.py OUT.gds TAP.gds FILL_X1.gds FILL_X2.gds NAME=CELL.gds ...

import sys

import klayout.db as db

SITE = 0.48
ROW = 5.04
GROUP = 12.0


def fail(message):
    sys.stderr.write(f"rows: {message}\n")
    sys.exit(1)


def copy_cell(target, path, name):
    source = db.Layout()
    try:
        source.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")
    tops = source.top_cells()
    if len(tops) != 1:
        fail(f"{path} holds {len(tops)} top cells, not one")
    if abs(source.dbu - target.dbu) > 1e-12:
        fail(f"{path} has a database unit of {source.dbu}, not {target.dbu}")
    cell = target.create_cell(name)
    cell.copy_tree(tops[0])

    # the cell boundary: the rails span the whole width and nothing lies left of 0
    box = cell.dbbox()
    sites = box.right / SITE
    if box.left < -1e-6 or abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        fail(f"{path} spans x = {box.left} to {box.right}, not a whole number of sites")
    return cell, round(sites) * SITE


def place(top, cell, width, x, row_y, flip_x=False, flip_y=False):
    # a row flipped in y has its VDD rail at row_y and VSS at row_y + ROW
    if flip_x and flip_y:
        trans = db.DTrans(db.DTrans.R180, db.DVector(x + width, row_y + ROW))
    elif flip_x:
        trans = db.DTrans(db.DTrans.M90, db.DVector(x + width, row_y))
    elif flip_y:
        trans = db.DTrans(db.DTrans.M0, db.DVector(x, row_y + ROW))
    else:
        trans = db.DTrans(db.DVector(x, row_y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return x + width


def main(argv):
    if len(argv) < 5:
        fail("usage: rows.py OUT.gds TAP.gds FILL_X1.gds FILL_X2.gds NAME=CELL.gds ...")
    out, tap_path, fill1_path, fill2_path = argv[1:5]
    variants = []
    for word in argv[5:]:
        if "=" not in word:
            fail(f"'{word}' is not NAME=CELL.gds")
        variants.append(word.split("=", 1))
    if not variants:
        fail("no cell to place")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ROWS")
    tap, tap_w = copy_cell(layout, tap_path, "ROWS_TAP")
    fill1, fill1_w = copy_cell(layout, fill1_path, "ROWS_FILL_X1")
    fill2, fill2_w = copy_cell(layout, fill2_path, "ROWS_FILL_X2")

    for index, (name, path) in enumerate(variants):
        cell, width = copy_cell(layout, path, name)
        y = index * GROUP

        # row ends on both sides, self-abutment in both flips, a filler
        x = place(top, cell, width, 0, y)
        x = place(top, tap, tap_w, x, y)
        x = place(top, cell, width, x, y)
        x = place(top, cell, width, x, y, flip_x=True)
        x = place(top, fill1, fill1_w, x, y)
        x = place(top, cell, width, x, y)
        x = place(top, tap, tap_w, x, y)
        place(top, cell, width, x, y)

        # the row above, flipped about the shared VDD rail and offset by a site
        y_above = y + ROW
        x = SITE
        x = place(top, tap, tap_w, x, y_above, flip_y=True)
        x = place(top, cell, width, x, y_above, flip_y=True)
        x = place(top, fill2, fill2_w, x, y_above, flip_y=True)
        x = place(top, cell, width, x, y_above, flip_x=True, flip_y=True)
        x = place(top, cell, width, x, y_above, flip_y=True)
        place(top, tap, tap_w, x, y_above, flip_y=True)

    layout.write(out)


if __name__ == "__main__":
    main(sys.argv)
