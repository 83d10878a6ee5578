"""Co-simulation of the Kowlane control logic against the loop model."""
