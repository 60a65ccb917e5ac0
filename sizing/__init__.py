"""Sizing of bpf_biquad from the kit's device data."""
