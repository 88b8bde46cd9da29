"""Sizing, netlists and layout inputs for the SKY130 line driver."""
