# Limits with no corner table at all.
kind = "cells"
kit = "ihp-sg13g2"

[arcs]
name = "typ_1p20V_25C"
