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

    def line(self):
        return f"X{self.name} {' '.join(self.nets())} {self.model} w={self.w:.10g} l={self.l:.10g}"


@dataclass
class Resistor:
    name: str
    device: str
    a: str
    b: str
    body: str
    l: float

    @property
    def model(self):
        return tech.RESISTORS[self.device].model

    def nets(self):
        return [self.a, self.b, self.body]

    def line(self):
        return f"X{self.name} {' '.join(self.nets())} {self.model} w={tech.RESISTORS[self.device].w:.10g} l={self.l:.10g}"


@dataclass
class Capacitor:
    name: str
    device: str
    top: str
    bottom: str
    w: float
    l: float

    @property
    def model(self):
        return tech.CAPACITORS[self.device].model

    def nets(self):
        return [self.top, self.bottom]

    def line(self):
        return f"X{self.name} {' '.join(self.nets())} {self.model} w={self.w:.10g} l={self.l:.10g}"


@dataclass
class Bipolar:
    name: str
    device: str
    collector: str
    base: str
    emitter: str

    @property
    def model(self):
        return tech.BIPOLARS[self.device].model

    def nets(self):
        return [self.collector, self.base, self.emitter]

    def line(self):
        return f"X{self.name} {' '.join(self.nets())} {self.model}"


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
        self._add(Mosfet(name, device, drain, gate, source, body, w, l))

    def resistor(self, name, device, a, b, body, l):
        limits = tech.RESISTORS.get(device)
        if limits is None:
            raise CircuitError(f"unknown resistor {device!r}; known: {', '.join(sorted(tech.RESISTORS))}")
        if l < limits.min_l:
            raise CircuitError(f"{name}: l = {l} um is under {limits.min_l} um for {device}")
        self._add(Resistor(name, device, a, b, body, l))

    def capacitor(self, name, device, top, bottom, w, l):
        limits = tech.CAPACITORS.get(device)
        if limits is None:
            raise CircuitError(f"unknown capacitor {device!r}; known: {', '.join(sorted(tech.CAPACITORS))}")
        for label, value in (("w", w), ("l", l)):
            if not limits.min_w <= value <= limits.max_w:
                raise CircuitError(f"{name}: {label} = {value} um is outside {limits.min_w} to {limits.max_w} um "
                                   f"for {device}")
        self._add(Capacitor(name, device, top, bottom, w, l))

    def bipolar(self, name, device, collector, base, emitter):
        if device not in tech.BIPOLARS:
            raise CircuitError(f"unknown bipolar {device!r}; known: {', '.join(sorted(tech.BIPOLARS))}")
        self._add(Bipolar(name, device, collector, base, emitter))

    def _add(self, device):
        if any(other.name == device.name for other in self.devices):
            raise CircuitError(f"{self.name} has two devices named {device.name}")
        self.devices.append(device)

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
            lines.append(device.line())
        for instance in self.instances:
            lines.append(f"X{instance.name} {' '.join(instance.nets)} {instance.cell}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)
