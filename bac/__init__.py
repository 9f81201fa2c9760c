from .library import KITS, Library


def open(kit):
    if kit not in KITS:
        raise ValueError(f"unknown kit {kit!r}: kits on hand are {', '.join(KITS)}")
    return Library(kit)
