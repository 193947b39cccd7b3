"""Sizing tables of the SKY130 devices used in Eldstack."""
