"""Measurements that read SIGIL's simulation results and print figures."""
