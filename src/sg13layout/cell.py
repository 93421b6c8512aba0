# Cell objects of the primitive library

from dataclasses import dataclass, field

import gdstk

from . import layers


@dataclass(frozen=True)
class Port:
    name: str
    metal: str
    box: tuple

    @property
    def center(self):
        (x0, y0), (x1, y1) = self.box
        return ((x0 + x1) / 2, (y0 + y1) / 2)


@dataclass
class Device:
    """One instance of a kit device: name, model, nets in the model's pin order, sizes."""

    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def add(self, name, model, nets, **params):
        if any(device.name == name for device in self.devices):
            raise ValueError(f"{self.name}: device {name} is added twice")
        self.devices.append(Device(name, model, list(nets), dict(params)))

    def nets(self):
        found = list(self.ports)
        for device in self.devices:
            found += [net for net in device.nets if net not in found]
        return found


@dataclass
class LayoutCell:
    """A drawn primitive: its gdstk cell, its ports and its netlist."""

    cell: gdstk.Cell
    ports: list
    netlist: Netlist

    @property
    def name(self):
        return self.cell.name

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"{self.name} has no port {name}")

    def add_port(self, name, metal, box):
        """Label a port on its metal and record it."""
        (x0, y0), (x1, y1) = box
        layer, _ = layers.METAL_LAYER[metal]
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=layers.LABEL_DATATYPE))
        self.ports.append(Port(name, metal, ((x0, y0), (x1, y1))))

    def bounding_box(self):
        return self.cell.bounding_box()

    def area_um2(self):
        (x0, y0), (x1, y1) = self.bounding_box()
        return (x1 - x0) * (y1 - y0)
