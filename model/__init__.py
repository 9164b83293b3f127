"""Behavioural model of Mimbit's second-order single-bit loop.

loop      the loop equations with finite OTA gain, incomplete settling, noise and offsets
spectrum  SNDR and SFDR of a bit stream, coherent sine inputs
dcsweep   DC transfer, stable input range, state peaks, SNDR against amplitude
"""
