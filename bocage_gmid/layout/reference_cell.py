from dataclasses import dataclass

from . import devices, front
from .draw import Drawing
from .rows import TRUNK_PITCH_UNITS, reference_rows, route, widened


@dataclass(frozen=True)
class ReferenceCell:
    """A reference cell on the row framework: its long chains turned into bands below the channel, its squares
    above the devices, packed lowest for the room that front leaves it."""
    cell: str
    ports: tuple
    transistors: dict          # instance -> size entry, drain, gate, source, body, as in the template
    chains: dict               # first end, last end; body vss
    capacitors: dict
    pchannel: tuple
    nchannel: tuple
    track_groups: tuple
    estimated_tracks: int      # channel height in trunk pitches

    def requests(self, sizes):
        return devices.row_requests(self.cell, self.transistors, self.chains, self.capacitors, sizes,
                                    optional_caps=False,
                                    turned=devices.long_chains(self.cell, self.chains, self.capacitors, sizes))

    def draw(self, generated, sizes, out):
        room, reserved = front.room(out, self.cell)
        return widened(self.cell, lambda extra: self.draw_once(generated, sizes, extra, room, reserved))

    def draw_once(self, generated, sizes, extra, room, reserved):
        top, bottom, caps, columns = reference_rows(
            self.cell, generated, sizes, extra, room, reserved,
            (self.transistors, self.chains, self.capacitors, self.pchannel, self.nchannel),
            self.estimated_tracks * TRUNK_PITCH_UNITS)
        return route(Drawing(self.cell), self.cell, top, bottom, caps, columns, self.ports, self.track_groups)
