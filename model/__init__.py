"""fagus-swap converter model."""
