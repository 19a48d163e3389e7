"""Baltrim: sizing, production trim and measurements of the burst-mode transimpedance amplifier macro."""
