"""Receiver bench support: stimulus, PRBS and error counting."""
