"""Part 1: device primitives, each a function of its description."""
