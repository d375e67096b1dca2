"""Measurement scripts run as bench post steps; each prints figures as name = value."""
