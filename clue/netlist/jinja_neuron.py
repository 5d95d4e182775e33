"""The neuron netlist written from a Jinja2 template."""

from pathlib import Path

import jinja2

from clue import design as design_file
from clue import neuron_design
from clue.netlist import jinja_ota


def subcircuit(text):
    """The netlist without its title lines, from the first .subckt on."""
    start = text.find(".subckt ")
    if start < 0:
        raise design_file.DesignError("the OTA netlist holds no .subckt")
    return text[start:]


def render(neuron):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(jinja_ota.TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template("neuron.spice.j2")
    return template.render(
        ota=subcircuit(jinja_ota.render(neuron.ota, neuron.cell)),
        cell=neuron.cell,
        devices=neuron.devices,
        membrane=neuron.membrane,
        timer_cap=neuron.timer_cap,
        rails=design_file.RAILS,
        mim_model=design_file.MIM_MODEL,
        source=neuron.path.as_posix(),
        ota_source=neuron.ota_source,
        fmt=jinja_ota.fmt,
        junctions=jinja_ota.junctions,
    )


def write(neuron_path, out_path):
    neuron = neuron_design.load(neuron_path)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(render(neuron))
    return out_path
