"""Isaram's own measurements: what a bench deck cannot print by itself.

Each module reads what a deck wrote with ngspice's wrdata (one time column, named vectors),
prints figures as `name = number`, and exits non-zero on a missing or garbled input.
"""
