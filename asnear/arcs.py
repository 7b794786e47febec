"""Timing arcs by the Boolean difference of each output's function."""

import dataclasses
import itertools

from . import logicexpr


@dataclasses.dataclass(frozen=True)
class Arc:
    output: str
    related: str
    side: tuple  # ((pin, level), ...) of the other inputs, in port order
    sense: str  # positive_unate or negative_unate

    @property
    def when(self):
        return logicexpr.conjunction(dict(self.side))

    @property
    def sdf_cond(self):
        return logicexpr.sdf_condition(dict(self.side)) if self.side else ""

    @property
    def name(self):
        return f"{self.related}->{self.output}" + (f" when {self.when}" if self.side else "")

    def levels(self, related_level):
        return dict(self.side) | {self.related: related_level}


def arcs(cell):
    """Every (output, input, side state) for which the output follows the input, with its sense."""
    found = []
    for output in cell.outputs:
        tree = cell.trees[output]
        for related in cell.inputs:
            others = [pin for pin in cell.inputs if pin != related]
            for state in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, state))
                low, high = (logicexpr.evaluate(tree, side | {related: level}) for level in (0, 1))
                if low != high:
                    found.append(Arc(output, related, tuple(side.items()), "positive_unate" if high else "negative_unate"))
    return found
