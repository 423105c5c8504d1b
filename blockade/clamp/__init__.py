"""RC-triggered power-rail ESD clamp (one instance per supply domain)."""
