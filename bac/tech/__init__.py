from . import sg13g2

KITS = {"sg13g2": sg13g2}
