"""Radiation figures of the double-edge flops, measured from their layout and their netlists."""
