"""Kowlane receive-clock PLL: bench and measurement code."""
