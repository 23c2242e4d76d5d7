"""Shared geometry"""

from __future__ import annotations

from dataclasses import dataclass

SUPPLIES = {"VDD": "p", "VSS": "n"}


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def clamp(self, x: int, y: int) -> tuple[int, int]:
        return min(max(x, self.x0), self.x1), min(max(y, self.y0), self.y1)

    def distance(self, other: "Box") -> int:
        dx = max(0, other.x0 - self.x1, self.x0 - other.x1)
        dy = max(0, other.y0 - self.y1, self.y0 - other.y1)
        return dx + dy

    @property
    def centre(self) -> tuple[int, int]:
        return (self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2
