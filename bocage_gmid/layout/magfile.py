from dataclasses import dataclass, field
from pathlib import Path

from .geometry import Rect, bounding


class LayoutError(Exception):
    pass


@dataclass
class MagCell:
    name: str
    layers: dict = field(default_factory=dict)
    properties: dict = field(default_factory=dict)
    uses: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: list = field(default_factory=list)  # layer, text, rect of each label
    placements: list = field(default_factory=list)  # child cell, instance, transform, child box
    scale: int = 2

    def rects(self, *layers):
        found = []
        for layer in layers:
            found.extend(self.layers.get(layer, []))
        return found

    def parameters(self):
        return tcl_dict(self.properties.get("parameters", ""))

    def extent(self):
        drawn = [rect for layer, rects in self.layers.items() if layer != "checkpaint" for rect in rects]
        if not drawn:
            raise LayoutError(f"{self.name}: layout has no shapes")
        return bounding(drawn)


def tcl_words(text):
    words, depth, current = [], 0, ""
    for character in text:
        if character == "{":
            if depth:
                current += character
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise LayoutError(f"unbalanced braces in '{text}'")
            if depth:
                current += character
        elif character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
            continue
        else:
            current += character
        if depth == 0 and character == "}":
            words.append(current)
            current = ""
    if depth:
        raise LayoutError(f"unbalanced braces in '{text}'")
    if current:
        words.append(current)
    return words


def tcl_dict(text):
    words = tcl_words(text)
    if len(words) % 2:
        raise LayoutError(f"odd number of words in parameter list '{text}'")
    return dict(zip(words[::2], words[1::2]))


def parse(text, name):
    lines = text.splitlines()
    if not lines or lines[0].strip() != "magic":
        raise LayoutError(f"{name}: not a Magic layout (first line is not 'magic')")
    cell = MagCell(name)
    section = None
    ended = False
    scale = 2
    for number, raw in enumerate(lines[1:], start=2):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("<<") and line.endswith(">>"):
            section = line[2:-2].strip()
            if section == "end":
                ended = True
                break
            continue
        words = line.split()
        if section is None:
            if words[0] == "magscale":
                if words[1:] != ["1", "2"]:
                    raise LayoutError(f"{name}:{number}: magscale {' '.join(words[1:])}, expected 1 2")
                scale = 1
                cell.scale = 1
            if words[0] not in ("tech", "magscale", "timestamp"):
                raise LayoutError(f"{name}:{number}: unexpected header line '{line}'")
        elif words[0] == "rect":
            if len(words) != 5:
                raise LayoutError(f"{name}:{number}: rect needs four coordinates: '{line}'")
            try:
                rect = Rect(*(scale * int(word) for word in words[1:]))
            except ValueError as error:
                raise LayoutError(f"{name}:{number}: bad rect '{line}': {error}") from error
            cell.layers.setdefault(section, []).append(rect)
        elif words[0] == "use":
            cell.uses.append(words[1:])
            cell.placements.append([words[1], words[2] if len(words) > 2 else "", None, None])
        elif words[0] in ("transform", "box") and cell.placements:
            try:
                values = [int(word) for word in words[1:]]
            except ValueError as error:
                raise LayoutError(f"{name}:{number}: bad {words[0]} '{line}'") from error
            if words[0] == "transform" and len(values) == 6:
                a, b, c, d, e, f = values
                cell.placements[-1][2] = (a, b, scale * c, d, e, scale * f)
            elif words[0] == "box" and len(values) == 4:
                cell.placements[-1][3] = Rect(*(scale * value for value in values))
            else:
                raise LayoutError(f"{name}:{number}: bad {words[0]} '{line}'")
        elif section == "properties" and words[0] == "string" and len(words) >= 2:
            cell.properties[words[1]] = line.split(None, 2)[2] if len(words) > 2 else ""
        elif words[0] == "rlabel" and len(words) >= 8:
            cell.labels.append((words[1], words[-1]))
            try:
                cell.pins.append((words[1], words[-1], Rect(*(scale * int(word) for word in words[2:6]))))
            except ValueError as error:
                raise LayoutError(f"{name}:{number}: bad label '{line}': {error}") from error
        elif words[0] in ("timestamp", "transform", "box", "flabel", "port", "array"):
            continue
        else:
            raise LayoutError(f"{name}:{number}: unreadable line '{line}'")
    if not ended:
        raise LayoutError(f"{name}: truncated layout, no '<< end >>'")
    return cell


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"layout not found: {path}")
    return parse(path.read_text(), path.stem)
