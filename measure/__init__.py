"""Measurements for the wurfspot-centroid benches."""
