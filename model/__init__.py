"""Python models of the TAMPS phase shifter."""
