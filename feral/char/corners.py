"""Corners of the Liberty files: kit model section, supply and temperature."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    signoff: str

    @property
    def library(self):
        return f"feral_{self.signoff}"


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25, "typ_1p20V_25C"),
    "slow": Corner("slow", "mos_ss", 1.08, 125, "slow_1p08V_125C"),
    "fast": Corner("fast", "mos_ff", 1.32, -40, "fast_1p32V_m40C"),
}
