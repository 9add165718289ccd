"""Umdril: dual-spacer dual-rail cell library for IHP SG13G2."""


class UmdrilError(Exception):
    """A flow step was given input that it can't use."""
