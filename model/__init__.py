"""karlrx margin model: pulse reader, peak-distortion analysis, Wiener preamp,
timing budget and its duty line (model/pulse.py, pda.py, wiener.py, budget.py,
duty.py, tables.py), and the channel generator (model/channel.py)."""
