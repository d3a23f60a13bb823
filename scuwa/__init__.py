"""Waveform measurements and trim arithmetic for the Scuwa benches."""


class MeasureError(ValueError):
    """An input that is missing or garbled, or a figure that cannot be decided."""


from scuwa import pulse, ring, trim, waveform  # noqa: E402

__all__ = ["MeasureError", "pulse", "ring", "trim", "waveform"]
