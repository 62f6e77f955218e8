# Band search kept driving the gain preset after a disable

The first pll_band_search ran to its end once started. A restart or enable low in the middle of
the gain measurement moved the sequencer to PRESET or OFF, but the search went on stepping
preset_sel to the high preset and back, so the pump's preset could sit at 1.3 V in states that
must hold vmid. This was found by reading the code, before any run.

Fix: the search has an active input, high only in SEARCH. When it falls the search returns to
idle with preset_sel at vmid and gives no done pulse. tb_band_search (case cancel) drops active at
the high preset, and tb_logic_seq (case disable_mid_search) writes enable low there and checks
preset_sel, cp_preset and bias_en, then locks again.
