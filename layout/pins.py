import pathlib
import sys


def read_lef(text):
    macro = None
    size = None
    origin = (0.0, 0.0)
    pins = {}
    pin = None
    layer = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1]
        elif words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "ORIGIN":
            origin = (float(words[1]), float(words[2]))
        elif words[0] == "PIN":
            pin = words[1]
            pins[pin] = []
        elif words[0] == "END" and len(words) > 1 and words[1] == pin:
            pin = None
        elif words[0] == "LAYER" and pin:
            layer = words[1]
        elif words[0] == "RECT" and pin:
            pins[pin].append((layer, *map(float, words[1:5])))
    if macro is None or size is None or not pins:
        raise ValueError("no macro, size or pin in the LEF")
    if any(not shapes for shapes in pins.values()):
        raise ValueError("a pin has no shape")
    return size, origin, pins


# the edges that a pin shape touches, in the macro's own coordinates
def side(shape, size, origin):
    layer, x1, y1, x2, y2 = shape
    left, bottom = -origin[0], -origin[1]
    right, top = left + size[0], bottom + size[1]
    touching = [name for name, hit in (
        ("left", abs(x1 - left) < 0.01), ("right", abs(x2 - right) < 0.01),
        ("bottom", abs(y1 - bottom) < 0.01), ("top", abs(y2 - top) < 0.01)) if hit]
    if not touching:
        raise ValueError(f"a shape on {layer} lies off the macro's edges")
    return " and ".join(touching)


def table(text):
    size, origin, pins = read_lef(text)
    rows = ["| Pin | Side | Layer | x (um) | y (um) |", "|---|---|---|---|---|"]
    for name, shapes in pins.items():
        for shape in shapes:
            layer, x1, y1, x2, y2 = shape
            rows.append(f"| {name} | {side(shape, size, origin)} | {layer} | {x1 + origin[0]:.2f} to {x2 + origin[0]:.2f} "
                        f"| {y1 + origin[1]:.2f} to {y2 + origin[1]:.2f} |")
    return f"{size[0]:.2f} um by {size[1]:.2f} um", rows


CASE = """MACRO cell
  ORIGIN 2.000 1.000 ;
  SIZE 10.000 BY 5.000 ;
  PIN A
    PORT
      LAYER met3 ;
        RECT -2.000 1.000 -1.000 1.500 ;
    END
  END A
  PIN B
    PORT
      LAYER met3 ;
        RECT 3.000 3.000 4.000 4.000 ;
    END
  END B
END cell
"""


def test():
    failures = 0
    outline, rows = table(CASE)
    expected = ["| A | left | met3 | 0.00 to 1.00 | 2.00 to 2.50 |", "| B | top | met3 | 5.00 to 6.00 | 4.00 to 5.00 |"]
    if outline != "10.00 um by 5.00 um" or rows[2:] != expected:
        print("FAIL known pins:", outline, rows[2:])
        failures += 1
    for name, broken in (("no size", CASE.replace("SIZE", "SIZ")), ("no pins", CASE.replace("PIN", "PAN")),
                         ("inner shape", CASE.replace("RECT 3.000 3.000 4.000 4.000", "RECT 3.000 2.000 4.000 2.500"))):
        try:
            table(broken)
            print(f"FAIL {name}: no error")
            failures += 1
        except ValueError:
            pass
    print(f"pins.py test: {failures} failed")
    return failures


def main():
    if sys.argv[1:] == ["test"]:
        sys.exit(1 if test() else 0)
    if len(sys.argv) != 2:
        sys.exit("usage: pins.py LEF | test")
    outline, rows = table(pathlib.Path(sys.argv[1]).read_text())
    print(f"Outline {outline}")
    print("\n".join(rows))


if __name__ == "__main__":
    main()
