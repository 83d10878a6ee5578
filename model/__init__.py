"""Loop model of Kowlane: parameters, time-domain loop, margin and jitter."""
