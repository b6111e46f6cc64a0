WIDTH = 2.40
HEIGHT = 5.88


def rect(box):
    return "RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*box)


def lef(path, pins, obstructions=(), name="case", width=WIDTH):
    """Write a one-macro LEF; pins maps a name to (use, [(layer, box)]), obstructions is [(layer, box)]."""
    lines = ["VERSION 5.8 ;", f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {HEIGHT:.3f} ;"]
    for pin, (use, shapes) in pins.items():
        lines += [f"  PIN {pin}", "    DIRECTION INPUT ;", f"    USE {use} ;", "    PORT"]
        for layer, box in shapes:
            lines += [f"      LAYER {layer} ;", "        " + rect(box)]
        lines += ["    END", f"  END {pin}"]
    if obstructions:
        lines.append("  OBS")
        for layer, box in obstructions:
            lines += [f"    LAYER {layer} ;", "      " + rect(box)]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
    return path
