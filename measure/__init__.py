"""Measurements of the foslogfilter testbenches."""
