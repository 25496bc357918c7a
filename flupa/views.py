import re

import klayout.db as kdb

METALS = ("Metal1", "Metal2", "Metal3")


def _region(drawing, layer, purpose="drawing"):
    layout_unit = 1000
    region = kdb.Region()
    for x0, y0, x1, y1 in drawing.shapes(layer, purpose):
        region.insert(kdb.Box(round(x0 * layout_unit), round(y0 * layout_unit), round(x1 * layout_unit), round(y1 * layout_unit)))
    return region.merged()


def _coords(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def _shape_lines(region, indent):
    lines = []
    for polygon in region.each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {_coords(box.left)} {_coords(box.bottom)} {_coords(box.right)} {_coords(box.top)} ;")
        else:
            points = " ".join(f"{_coords(point.x)} {_coords(point.y)}" for point in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def lef(drawing, directions, ports=None):
    """LEF abstract of a drawn block: pins from the pin purpose, every other metal as obstruction."""
    name = drawing.name
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {drawing.width:g} BY {drawing.height:g} ;",
        "  SYMMETRY X Y ;",
    ]
    layout_unit = 1000
    pin_region = {layer: kdb.Region() for layer in METALS}
    nets = [net for net in (ports or []) if any(pin[0] == net for pin in drawing.pins)]
    for net, _, _ in drawing.pins:
        if net not in nets:
            nets.append(net)
    for net in nets:
        direction = directions[net]
        use = "POWER" if net == "VDD" else "GROUND" if net == "VSS" else "SIGNAL"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in METALS:
            region = kdb.Region()
            for pin_net, pin_layer, (x0, y0, x1, y1) in drawing.pins:
                if pin_net == net and pin_layer == layer:
                    region.insert(kdb.Box(round(x0 * layout_unit), round(y0 * layout_unit), round(x1 * layout_unit), round(y1 * layout_unit)))
            region.merge()
            if region.is_empty():
                continue
            pin_region[layer] += region
            lines.append(f"      LAYER {layer} ;")
            lines += _shape_lines(region, "        ")
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer in METALS:
        rest = _region(drawing, layer) - pin_region[layer].merged()
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {layer} ;")
        lines += _shape_lines(rest.merged(), "      ")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def verilog(name, inputs, outputs):
    """Behavioural model; outputs maps each output to a Verilog expression of the inputs."""
    ports = list(inputs) + list(outputs)
    lines = [
        "`timescale 1ns/1ps",
        "",
        f"module {name} ({', '.join(ports)});",
        f"  input {', '.join(inputs)};",
        f"  output {', '.join(outputs)};",
        "",
    ]
    for output, expression in outputs.items():
        lines.append(f"  assign {output} = {expression};")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def cdl(schematic_text, directions):
    """CDL from a hand-written SPICE schematic: pin directions added and the kit's devices as M cards."""
    out = []
    for line in schematic_text.splitlines():
        stripped = line.strip()
        match = re.match(r"(?i)^\.subckt\s+(\S+)\s+(.*)$", stripped)
        if match:
            out.append(stripped)
            pins = match.group(2).split()
            info = " ".join(f"{pin}:{_cdl_direction(directions.get(pin, 'INOUT'))}" for pin in pins)
            out.append(f"*.PININFO {info}")
            continue
        device = re.match(r"(?i)^x(m\S*)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(sg13_\w+)\s+(.*)$", stripped)
        if device:
            out.append(f"{device.group(1).upper()} {device.group(2)} {device.group(3)} {device.group(4)}")
            continue
        out.append(stripped)
    return "\n".join(out) + "\n"


def _cdl_direction(direction):
    return {"INPUT": "I", "OUTPUT": "O"}.get(direction, "B")
