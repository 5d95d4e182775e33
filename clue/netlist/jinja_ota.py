"""The OTA netlist written from a Jinja2 template."""

from pathlib import Path

import jinja2

from clue import design as design_file

TEMPLATES = Path(__file__).parent / "templates"

# Side of the contacted diffusion beyond the gate, um, as the kit's device
# generator draws it; the junction areas follow the layout's fingers.
DIFF_LENGTH = 0.29


def fmt(value):
    return f"{value:.6g}"


def junctions(device):
    finger = device.w
    drains = (device.fingers + 1) // 2
    sources = (device.fingers + 2) // 2
    return (
        f" ad={fmt(drains * finger * DIFF_LENGTH)} as={fmt(sources * finger * DIFF_LENGTH)}"
        f" pd={fmt(2 * drains * (finger + DIFF_LENGTH))} ps={fmt(2 * sources * (finger + DIFF_LENGTH))}"
    )


def render(design, cell=design_file.CELL):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template("ota.spice.j2")
    return template.render(
        cell=cell,
        devices=design.devices,
        output=design.output,
        mim_model=design_file.MIM_MODEL,
        source=design.path.as_posix(),
        fmt=fmt,
        junctions=junctions,
    )


def write(design_path, out_path, cell=design_file.CELL):
    design = design_file.load(design_path)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(render(design, cell))
    return out_path
