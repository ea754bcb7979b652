lo_transition_db = -0.8
parasitic_db = -0.5
if_response_db = -1.2
input_response_db = 0.3
