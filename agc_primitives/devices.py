"""Devices that a primitive can be built from."""

from dataclasses import dataclass

SPEC_MIN_W = 0.42  # um
SPEC_MIN_L = 0.35  # um


@dataclass(frozen=True)
class DeviceType:
    model: str
    polarity: str
    kit_min_w: float
    kit_min_l: float


DEVICES = {
    "nfet_01v8_lvt": DeviceType("sky130_fd_pr__nfet_01v8_lvt", "n", 0.42, 0.15),
    "pfet_01v8_lvt": DeviceType("sky130_fd_pr__pfet_01v8_lvt", "p", 0.42, 0.35),
}

# the tap ring doubles as the body contact
RING_FOR_POLARITY = {"n": "ptap", "p": "ntap"}
RING_KINDS = tuple(RING_FOR_POLARITY.values())


@dataclass(frozen=True)
class ResistorType:
    model: str
    w: float
    kit_min_l: float


# the width is fixed by the model; the generator's shortest body is 0.5 um
RESISTORS = {
    "res_high_po_0p35": ResistorType("sky130_fd_pr__res_high_po_0p35", 0.35, 0.5),
    "res_high_po_0p69": ResistorType("sky130_fd_pr__res_high_po_0p69", 0.69, 0.5),
}
CONNECTIONS = ("series", "parallel")
