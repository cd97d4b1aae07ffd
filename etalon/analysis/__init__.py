def number(value, what):
    """value as a float, or a ValueError that names what it was meant to be."""
    try:
        return float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} {value!r} is not a number") from None
