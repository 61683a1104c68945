"""Geometric checks on drawn layouts, for the layout rules to import."""

import klayout.db as db

from arraysizer.layout import pdk


def _region(shapes, dbu_um):
    """A merged Region in dbu from a Region or from DBox, Box, DPolygon or Polygon shapes (D* in um)."""
    if shapes is None:
        raise ValueError("no shapes to check")
    if isinstance(shapes, db.Region):
        return shapes.merged()
    region = db.Region()
    for shape in shapes:
        if isinstance(shape, (db.DBox, db.DPolygon)):
            region.insert(shape.to_itype(dbu_um))
        elif isinstance(shape, (db.Box, db.Polygon)):
            region.insert(shape)
        else:
            raise ValueError(f"{shape!r} is no box or polygon")
    return region.merged()


def ring_is_closed(shapes, inner_box, dbu_um=pdk.DBU_UM):
    """True when shapes (a Region in dbu, or boxes and polygons in um) hold one closed loop around inner_box.

    The loop is one merged polygon with a hole that holds all of inner_box (a DBox in um, or a Box in dbu);
    a ring with a side left out has no hole and is open.
    """
    if inner_box is None:
        raise ValueError("ring_is_closed needs the box that the ring must enclose")
    inner = inner_box.to_itype(dbu_um) if isinstance(inner_box, db.DBox) else inner_box
    if inner.empty():
        raise ValueError(f"ring_is_closed: inner box {inner_box} is empty")
    target = db.Region(inner)
    for polygon in _region(shapes, dbu_um).each():
        for at in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(at))))
            if (target - hole).is_empty():
                return True
    return False


def labels_on(cell, shapes, label_layer=pdk.METAL1_LABEL, dbu_um=pdk.DBU_UM):
    """The texts on label_layer in cell (not below it) that lie on shapes: the net names that the shapes carry."""
    region = _region(shapes, dbu_um)
    index = cell.layout().find_layer(*label_layer)
    if index is None:
        return []
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            point = shape.text.trans.disp
            if region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                found.append(shape.text_string)
    return found


def metal_pieces(cell, layer_datatype=pdk.METAL1):
    """The merged pieces of one layer in cell and below it, as a Region in dbu."""
    index = cell.layout().find_layer(*layer_datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
