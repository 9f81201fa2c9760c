from ..templates import tap
from . import Primitive


class TapRow(Primitive):
    """A substrate (ptap) row tied to VSS or an n-well (ntap) row tied to VDD, length um long."""

    def __init__(self, length=10, kind="ptap", name=None):
        self.length = length
        self.kind = kind
        self.net = {"ptap": "VSS", "ntap": "VDD"}.get(kind)
        if self.net is None:
            raise ValueError(f"unknown tap kind {kind!r}: use ptap or ntap")
        self.ports = (self.net,)
        self.name = name or f"{kind}_row"
        tap(kind, length)  # checks the input before anything is drawn

    def devices(self):
        return []

    def draw(self, plan):
        template = plan.lib.tap(self.kind, self.length)
        plan.row(("TAP", template), well=self.kind == "ntap")
        plan.place()
        plan.label(self.net, "TAP.T")
