"""Technology data: the layer map and the rule table (kit and relaxed modes)."""
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent


def layers():
    """Layer name -> dict with 'gds' (layer, datatype), optional 'label', 'pin', 'magic'."""
    with open(HERE / "layers.yaml") as f:
        return yaml.safe_load(f)


def gds(name, kind="gds"):
    """(layer, datatype) of a layer, e.g. gds('li1') or gds('li1', 'pin')."""
    return tuple(layers()[name][kind])
