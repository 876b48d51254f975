"""Mismatch characterisation and input-pair sizing for sg13_lv."""
