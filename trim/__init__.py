# ----------------------------------------------------------------------------
# __init__.py: production trim of the channel's upper corner
# ----------------------------------------------------------------------------
"""Production trim of the channel's upper corner, run as python3 -m trim."""
