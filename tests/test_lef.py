import pathlib
import re
from collections import defaultdict

import gdstk
import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "layout" / "khot_analog.lef"
MAGIC_LEF = ROOT / "build" / "layout" / "khot_analog_magic.lef"
GDS = ROOT / "build" / "layout" / "khot_analog.gds"

ROUTING = ["li1", "met1", "met2", "met3", "met4", "met5"]
LEAST_COVER = 0.98
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
RECT = rf"RECT ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ;"
TOLERANCE = 1e-3


class LefError(Exception):
    pass


class Macro:
    def __init__(self, name):
        self.name = name
        self.origin = self.size = None
        self.pins = defaultdict(list)
        self.obstructions = defaultdict(list)

    @property
    def box(self):
        return (-self.origin[0], -self.origin[1], self.size[0] - self.origin[0], self.size[1] - self.origin[1])


def numbers(pattern, statement, number):
    match = re.fullmatch(pattern, statement)
    if not match:
        raise LefError(f"line {number} cannot be read: {statement}")
    return [float(value) for value in match.groups()]


def read_lef(text):
    """the one macro of a LEF, with its pins' and obstructions' rectangles by layer"""
    macro, pin, layer, section = None, None, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ;").split()
        if not words or words[0].startswith("#"):
            continue
        statement = " ".join(words)
        key = words[0]
        if key == "MACRO":
            if macro is not None:
                raise LefError(f"line {number}: a second macro")
            macro, section = Macro(words[1]), "macro"
        elif macro is None or section == "done":
            continue
        elif key == "ORIGIN":
            macro.origin = numbers(rf"ORIGIN ({NUMBER}) ({NUMBER}) ;", statement, number)
        elif key == "SIZE":
            macro.size = numbers(rf"SIZE ({NUMBER}) BY ({NUMBER}) ;", statement, number)
        elif key == "PIN":
            pin, section, layer = words[1], "pin", None
            macro.pins[pin] = []
        elif key == "OBS":
            section, layer = "obs", None
        elif key == "LAYER":
            if section not in ("pin", "obs"):
                raise LefError(f"line {number}: LAYER outside a pin or OBS")
            layer = words[1]
        elif key == "RECT":
            if layer is None:
                raise LefError(f"line {number}: RECT before any LAYER")
            rect = tuple(numbers(RECT, statement, number))
            if rect[2] <= rect[0] or rect[3] <= rect[1]:
                raise LefError(f"line {number}: empty RECT")
            target = macro.pins[pin] if section == "pin" else macro.obstructions[layer]
            target.append((layer, rect) if section == "pin" else rect)
        elif key in ("POLYGON", "VIA", "PATH"):
            raise LefError(f"line {number}: {key} is not read")
        elif key == "END":
            if words[1:] == [macro.name]:
                section = "done"
            elif section == "pin" and words[1:] == [pin]:
                section, pin = "macro", None
            elif section == "obs" and len(words) == 1:
                section = "macro"
    if macro is None or section != "done":
        raise LefError("no whole MACRO")
    if macro.origin is None or macro.size is None:
        raise LefError("no ORIGIN or SIZE")
    if not macro.pins:
        raise LefError("no pin")
    if empty := [pin for pin, shapes in macro.pins.items() if not shapes]:
        raise LefError(f"pin {', '.join(empty)} has no shape")
    return macro


def cover(box, rects):
    """share of the box that the rectangles cover, each point once"""
    inside = [(max(r[0], box[0]), max(r[1], box[1]), min(r[2], box[2]), min(r[3], box[3])) for r in rects]
    inside = [r for r in inside if r[2] > r[0] and r[3] > r[1]]
    xs = np.unique([box[0], box[2]] + [r[0] for r in inside] + [r[2] for r in inside])
    ys = np.unique([box[1], box[3]] + [r[1] for r in inside] + [r[3] for r in inside])
    covered = np.zeros((ys.size - 1, xs.size - 1), dtype=bool)
    for x0, y0, x1, y1 in inside:
        covered[np.searchsorted(ys, y0):np.searchsorted(ys, y1), np.searchsorted(xs, x0):np.searchsorted(xs, x1)] = True
    area = np.outer(np.diff(ys), np.diff(xs))
    return float(area[covered].sum() / ((box[2] - box[0]) * (box[3] - box[1])))


def layer_cover(macro, layer):
    pins = [rect for shapes in macro.pins.values() for name, rect in shapes if name == layer]
    return cover(macro.box, macro.obstructions[layer] + pins)


def off_boundary(macro):
    """pins with no shape on the macro's boundary, or with one outside it"""
    x0, y0, x1, y1 = macro.box
    found = []
    for pin, shapes in sorted(macro.pins.items()):
        rects = [rect for _, rect in shapes]
        outside = any(r[0] < x0 - TOLERANCE or r[1] < y0 - TOLERANCE or r[2] > x1 + TOLERANCE or r[3] > y1 + TOLERANCE
                      for r in rects)
        touches = any(min(abs(r[0] - x0), abs(r[1] - y0), abs(r[2] - x1), abs(r[3] - y1)) < TOLERANCE for r in rects)
        if outside or not touches:
            found.append(pin)
    return found


def need(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; make layout builds it")
    return path


def read(path):
    return need(path).read_text()


@pytest.fixture(scope="module")
def macro():
    return read_lef(read(LEF))


# the built macro

@pytest.mark.parametrize("layer", ROUTING)
def test_every_routing_layer_is_covered(macro, layer):
    assert layer_cover(macro, layer) >= LEAST_COVER


def test_every_pin_is_on_the_boundary(macro):
    assert macro.name == "khot_analog"
    assert off_boundary(macro) == []


def test_size_is_the_layout_box(macro):
    top = next(cell for cell in gdstk.read_gds(str(need(GDS))).cells if cell.name == "khot_analog")
    (x0, y0), (x1, y1) = top.bounding_box()
    assert macro.box == pytest.approx((x0, y0, x1, y1), abs=TOLERANCE)


def pin_sections(text):
    return re.findall(r"^  PIN .*?^  END \S+$", text, re.MULTILINE | re.DOTALL)


def test_pins_are_kept_from_magic():
    sections = pin_sections(read(LEF))
    assert len(sections) == 8
    assert sections == pin_sections(read(MAGIC_LEF))


# the check itself, on a small known LEF: box (-2, -3) to (8, 7)

KNOWN_LEF = """\
VERSION 5.7 ;
  NOWIREEXTENSIONATPIN ON ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO known
  CLASS BLOCK ;
  FOREIGN known ;
  ORIGIN 2.000 3.000 ;
  SIZE 10.000 BY 10.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.000 1.000 8.000 2.000 ;
    END
  END a
  PIN b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.000 3.000 4.000 4.000 ;
    END
  END b
  OBS
      LAYER nwell ;
        RECT -2.000 -3.000 8.000 7.000 ;
      LAYER met1 ;
        RECT -2.000 -3.000 7.000 7.000 ;
        RECT 6.000 -3.000 7.000 7.000 ;
        RECT 9.000 -3.000 12.000 7.000 ;
      LAYER met2 ;
        RECT -2.000 -3.000 8.000 3.000 ;
  END
END known
END LIBRARY
"""


def known():
    return KNOWN_LEF


def test_known_cover():
    macro = read_lef(known())
    assert macro.box == (-2.0, -3.0, 8.0, 7.0)
    assert layer_cover(macro, "met1") == pytest.approx(0.91)
    assert layer_cover(macro, "met2") == pytest.approx(0.61)
    assert layer_cover(macro, "met3") == 0.0


def test_known_pin_off_the_boundary():
    assert off_boundary(read_lef(known())) == ["b"]


@pytest.mark.parametrize("old, new", [
    ("RECT -2.000 -3.000 7.000 7.000 ;", "RECT -2.000 -3.000 7.000 ;"),
    ("RECT -2.000 -3.000 7.000 7.000 ;", "RECT -2.000 -3.0x0 7.000 7.000 ;"),
    ("RECT -2.000 -3.000 7.000 7.000 ;", "RECT 7.000 -3.000 -2.000 7.000 ;"),
    ("  SIZE 10.000 BY 10.000 ;\n", ""),
    ("  ORIGIN 2.000 3.000 ;", "  ORIGIN 2.000 ;"),
    ("END known\n", ""),
    ("        RECT 7.000 1.000 8.000 2.000 ;", "        POLYGON 7 1 8 1 8 2 7 2 ;"),
    ("      LAYER met1 ;\n        RECT 7.000", "        RECT 7.000"),
    ("      LAYER met2 ;\n        RECT 3.000 3.000 4.000 4.000 ;\n", ""),
])
def test_garbled_lef_fails(old, new):
    text = known()
    assert old in text
    with pytest.raises(LefError):
        read_lef(text.replace(old, new, 1))


def test_empty_lef_fails():
    with pytest.raises(LefError):
        read_lef("")
