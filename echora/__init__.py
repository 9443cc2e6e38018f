"""Measurements that turn Echora's ngspice records into figures."""
