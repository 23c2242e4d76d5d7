"""Characterisation records"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    cell_rise: np.ndarray
    cell_fall: np.ndarray
    rise_transition: np.ndarray
    fall_transition: np.ndarray
    rise_energy: np.ndarray | None
    fall_energy: np.ndarray | None
    kind: str = "combinational"


@dataclass
class PinCap:
    rises: list
    falls: list

    @property
    def rise(self):
        return float(np.mean(self.rises))

    @property
    def fall(self):
        return float(np.mean(self.falls))

    @property
    def mean(self):
        return float(np.mean(self.rises + self.falls))

    rise_low = property(lambda self: min(self.rises))
    rise_high = property(lambda self: max(self.rises))
    fall_low = property(lambda self: min(self.falls))
    fall_high = property(lambda self: max(self.falls))
