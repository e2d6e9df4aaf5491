"""Figures of the fagus-swap benches, computed from what the decks write."""
