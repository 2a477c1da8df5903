from frieze_tile.errors import InputError

__all__ = ["InputError"]
