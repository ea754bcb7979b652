lo_transition_db = -0.8
parasitic_db = = -0.5
