"""Filler, 4 sites: ecl_fill, wider (the generator reads the width from the name)."""

BASE = "ecl_fill"
KIT_CMOS = "sg13g2_fill_4"
