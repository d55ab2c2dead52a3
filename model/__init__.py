"""karlrx margin model: pulse reader, peak-distortion analysis, Wiener preamp,
timing budget (model/pulse.py, pda.py, wiener.py, budget.py, tables.py), and the
channel generator (model/channel.py)."""
