"""Circuit model and SPICE writer."""

from dataclasses import dataclass, field

from kutsel import tech


class CircuitError(ValueError):
    pass


@dataclass
class Mosfet:
    name: str
    device: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float

    @property
    def model(self):
        return tech.DEVICES[self.device].model

    def nets(self):
        return [self.drain, self.gate, self.source, self.body]


@dataclass
class Instance:
    name: str
    cell: str
    nets: list


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def mosfet(self, name, device, drain, gate, source, body, w, l):
        limits = tech.DEVICES.get(device)
        if limits is None:
            raise CircuitError(f"unknown device {device!r}; known: {', '.join(sorted(tech.DEVICES))}")
        if not limits.min_w <= w <= limits.max_w:
            raise CircuitError(f"{name}: w = {w} um is outside {limits.min_w} to {limits.max_w} um for {device}")
        if l < limits.min_l:
            raise CircuitError(f"{name}: l = {l} um is under {limits.min_l} um for {device}")
        if any(device.name == name for device in self.devices):
            raise CircuitError(f"{self.name} has two devices named {name}")
        self.devices.append(Mosfet(name, device, drain, gate, source, body, w, l))

    def nets(self):
        found = list(self.ports)
        for device in self.devices:
            found += [net for net in device.nets() if net not in found]
        for instance in self.instances:
            found += [net for net in instance.nets if net not in found]
        return found

    def spice(self, generator):
        lines = [
            f"* {self.name}, written by {generator} from the circuit model of kutsel",
            f".subckt {self.name} {' '.join(self.ports)}",
        ]
        for device in self.devices:
            lines.append(
                f"X{device.name} {' '.join(device.nets())} {device.model} "
                f"w={device.w:g} l={device.l:g}"
            )
        for instance in self.instances:
            lines.append(f"X{instance.name} {' '.join(instance.nets)} {instance.cell}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)
