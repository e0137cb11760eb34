import json
from pathlib import Path

import jinja2

CELLS = ("csa_amp", "csa_fb", "shaper", "front", "csa_reference", "shaper_reference")


class NetlistError(Exception):
    pass


def micron(value):
    return f"{float(value):.4g}"


def load_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"sizes file not found: {path}")
    try:
        sizes = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"sizes file {path} is not valid JSON: {error}") from error
    for key in ("devices", "capacitors", "resistors"):
        if not isinstance(sizes.get(key), dict):
            raise NetlistError(f"sizes file {path} has no '{key}'")
    return sizes


def render(cell, sizes, templates):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(templates)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    environment.filters["um"] = micron
    try:
        return environment.get_template(f"{cell}.spice.j2").render(**sizes)
    except jinja2.TemplateNotFound as error:
        raise NetlistError(f"no template for {cell} in {templates}") from error
    except jinja2.UndefinedError as error:
        raise NetlistError(f"template {cell}: {error}") from error


def render_all(sizes_path, templates, out):
    sizes = load_sizes(sizes_path)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = out / f"{cell}.spice"
        path.write_text(render(cell, sizes, templates))
        written.append(path)
    return written
