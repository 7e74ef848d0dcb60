"""BRUME phase-domain model: plant, controller twin and noise budget."""
