"""Access to the IHP SG13G2 kit: layers, rule values and SG13_dev PCells."""

import json
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

TECHNOLOGY = "sg13g2"
KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"


class KitError(Exception):
    pass


def _folder(variable):
    value = os.environ.get(variable)
    if not value:
        raise KitError(f"{variable} is not set")
    path = Path(value)
    if not path.is_dir():
        raise KitError(f"{variable} names {value}, which is not a folder")
    return path


def _read_layers(lyp):
    layers = {}
    for entry in ElementTree.parse(lyp).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    if not layers:
        raise KitError(f"no layers found in {lyp}")
    return layers


def _read_rules(deck_json):
    try:
        rules = json.loads(deck_json.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read the rule values in {deck_json}: {error}") from error
    return {name: float(value) for name, value in rules.items() if isinstance(value, (int, float))}


class Kit:
    """The kit's own files, found from PDK_ROOT and KLAYOUT_PATH."""

    def __init__(self, technology=TECHNOLOGY):
        if technology != TECHNOLOGY:
            raise KitError(f"technology {technology!r} is not on this machine; henquad draws only {TECHNOLOGY}")
        pdk_root = _folder("PDK_ROOT")
        self.root = pdk_root / KIT
        if not self.root.is_dir():
            raise KitError(f"the kit folder {self.root} is missing (PDK_ROOT={pdk_root})")
        self.klayout = _folder("KLAYOUT_PATH")
        tech = self.klayout / "tech"
        lyp = tech / f"{TECHNOLOGY}.lyp"
        deck_json = tech / "drc" / "rule_decks" / f"{TECHNOLOGY}_tech_default.json"
        for needed in (lyp, deck_json):
            if not needed.is_file():
                raise KitError(f"KLAYOUT_PATH={self.klayout} holds no {needed.relative_to(self.klayout)}")
        self.technology = technology
        self.layers = _read_layers(lyp)
        self.rules = _read_rules(deck_json)

    def layer(self, name):
        """(layer, datatype) of a name such as 'Metal1.drawing'."""
        if name not in self.layers:
            raise KitError(f"unknown layer {name!r} in {self.technology}")
        return self.layers[name]

    def rule(self, name):
        """A rule value in um, by the deck's name such as 'M1_b'."""
        if name not in self.rules:
            raise KitError(f"unknown rule {name!r} in {self.technology}")
        return self.rules[name]

    def library(self):
        import klayout.db as db

        library = db.Library.library_by_name(PCELL_LIBRARY, self.technology)
        if library is None:
            raise KitError(f"PCell library {PCELL_LIBRARY} is not loaded: run in 'klayout -zz -r' with KLAYOUT_PATH set")
        return library

    def new_layout(self):
        """An empty layout in the technology, with the PCell library's database unit."""
        import klayout.db as db

        layout = db.Layout()
        layout.dbu = self.library().layout().dbu
        layout.technology_name = self.technology
        return layout

    def pcell(self, layout, name, **parameters):
        """A variant of an SG13_dev PCell, every parameter given as a string."""
        declaration = self.library().layout().pcell_declaration(name)
        if declaration is None:
            raise KitError(f"unknown PCell {name!r} in {PCELL_LIBRARY}")
        known = {parameter.name for parameter in declaration.get_parameters()}
        unknown = sorted(set(parameters) - known)
        if unknown:
            raise KitError(f"PCell {name} has no parameter {', '.join(unknown)}")
        strings = {key: str(value) for key, value in parameters.items()}
        cell = layout.create_cell(name, PCELL_LIBRARY, strings)
        if cell is None:
            raise KitError(f"PCell {name} could not be made with {strings}")
        return cell
