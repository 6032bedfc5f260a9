"""Dauro optical receiver front end: bench stimuli, measurements and the budget model."""
