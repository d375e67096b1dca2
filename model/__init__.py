"""Behavioural model of the channel: block simulations, parameter fit and the agreement run."""
