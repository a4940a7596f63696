LAYER_NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
DIRECTION = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "VREF": ("OUTPUT", "ANALOG")}


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def rect(x0, y0, x1, y1):
    return f"RECT {number(x0)} {number(y0)} {number(x1)} {number(y1)} ;"


def write(path, name, size, ports, pins, edge):
    """LEF abstract of a macro: its size, each pin's shape on its metal, and every layer that it
    draws obstructed above the strip of depth edge at the bottom, which only the pins' tabs cross."""
    width, height = size
    lines = [f"# {name} abstract, written by layout/top.py with the macro's GDS", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {number(width)} BY {number(height)} ;", "  SYMMETRY X Y ;"]
    shapes = {}
    for net, metal, shape in pins:
        shapes.setdefault(net, []).append((metal, shape))
    for port in ports:
        if port not in shapes:
            raise SystemExit(f"lef: port {port} has no pin shape")
        direction, use = DIRECTION.get(port, ("INPUT", "SIGNAL"))
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, shape in shapes[port]:
            lines += [f"      LAYER {LAYER_NAMES[metal]} ;", f"        {rect(*shape)}"]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, layer in sorted(LAYER_NAMES.items()):
        lines += [f"    LAYER {layer} ;", f"      {rect(0.0, edge, width, height)}"]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
    print(f"lef: {path.name}, {len(ports)} pins")
