"""B*-tree packer"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from sortedcontainers import SortedDict

BANDS = ("n", "p")


@dataclass(frozen=True)
class Block:
    """A box to pack: a module, or a nested instance in band np."""

    band: str
    width: int
    height: int


@dataclass
class Packing:
    x: dict                     # node -> box left, nm
    level: dict                 # node -> level in its band, nm
    band: dict
    order: list                 # preorder
    width: int
    shared: dict = field(default_factory=dict)     # (parent, right child) -> nm
    operations: int = 0


class Contour:
    """Skyline of one band: the level from each key x up to the next key.

    The first key is minus infinity, so every x has a level, even a
    negative one.
    """

    def __init__(self):
        self.steps = SortedDict({-math.inf: 0})
        self.operations = 0

    def _pieces(self, left, right):
        steps = self.steps
        index = steps.bisect_right(left) - 1
        head, level = steps.peekitem(index)
        pieces = [(left, level)]
        self.operations += 3
        for key in steps.irange(left, right, inclusive=(False, False)):
            pieces.append((key, steps[key]))
            self.operations += 1
        return head, pieces

    def top(self, left, right) -> int:
        """Highest level over [left, right)."""
        _, pieces = self._pieces(left, right)
        return max(level for _, level in pieces)

    def cover(self, left, start, right, top):
        """Raise [left, start) to at least top and set [start, right) to top."""
        steps = self.steps
        head, pieces = self._pieces(left, right)
        tail = pieces[-1][1]

        # build the new steps, merging equal neighbours
        fresh = [(key, max(level, top)) for key, level in pieces if key < start]
        fresh.append((start, top))
        merged = []
        before = pieces[0][1] if head < left else None
        for key, level in fresh:
            if level != (merged[-1][1] if merged else before):
                merged.append((key, level))

        # swap the old steps for the new
        self.operations += 1
        if right not in steps:
            steps[right] = tail
            self.operations += 1
        for key, _ in pieces[1:]:
            del steps[key]
            self.operations += 1
        if head == left:
            del steps[left]
            self.operations += 1
        for key, level in merged:
            steps[key] = level
            self.operations += 1


def band_span(frame, band: str, level: int, height: int, anchor: str = "channel") -> tuple[int, int]:
    """Bottom and top of an active in the row, nm."""
    return frame.active_span(band, height, level, anchor)


def pack(tree: dict, root: str, boxes: dict, joints: dict | None = None) -> Packing:
    """Pack a B*-tree against one contour per band.

    The tree maps a node to {"above": child, "right": child}. Joints map
    (parent, right child) to the width of a diffusion column they share.
    """
    joints = joints or {}
    contours = {band: Contour() for band in BANDS}
    lefts, levels, bands, order, overlaps = {}, {}, {}, [], {}

    # walk in preorder: a node, its above subtree, then its right subtree
    stack = [(root, None, None)]
    while stack:
        node, parent, side = stack.pop()
        box = boxes[node]
        lanes = BANDS if box.band == "np" else (box.band,)
        shared = 0

        # find the box left edge and its level
        if parent is None or side == "above":
            x = 0 if parent is None else lefts[parent]
            floor = max(contours[lane].top(x, x + box.width) for lane in lanes)
        else:
            parent_x, parent_width = lefts[parent], boxes[parent].width
            shared = joints.get((parent, node), 0)
            while True:
                x = parent_x + parent_width - shared
                floor = max(contours[lane].top(x + shared, x + box.width) for lane in lanes)
                if shared == 0 or floor == levels[parent]:
                    break
                # Drop the joint when the child would sit on another level, because
                # only two modules on one level can share a diffusion column.
                shared = 0

        # raise the contours under the box
        for lane in lanes:
            contours[lane].cover(x, x + shared, x + box.width, floor + box.height)
        lefts[node], levels[node], bands[node] = x, floor, box.band
        order.append(node)
        if shared:
            overlaps[(parent, node)] = shared

        links = tree.get(node, {})
        if links.get("right"):
            stack.append((links["right"], node, "right"))
        if links.get("above"):
            stack.append((links["above"], node, "above"))

    missing = sorted(set(boxes) - set(lefts))
    if missing:
        raise ValueError(f"tree from {root} does not reach {', '.join(missing)}")
    width = max(lefts[node] + boxes[node].width for node in order)
    operations = sum(contour.operations for contour in contours.values())
    return Packing(x=lefts, level=levels, band=bands, order=order, width=width, shared=overlaps,
                   operations=operations)
