"""Sizing of the integrator, every value traced to the equation that made it."""
