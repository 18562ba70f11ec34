[[spec]]
name = "dnl"
figure = "sweep.dnl_max_lsb"
max = 0.5
unit = "LSB"
about = "DNL"

[[spec]]
name = "inl"
figure = "linearity.inl_max_lsb"
max = 1.0
unit = "LSB"
about = "INL"

[[spec]]
name = "phase_margin"
figure = "stability.pm_min_deg"
min = 55
unit = "deg"
about = "phase margin"

[[spec]]
name = "offset_low"
figure = "linearity.vos_low_mv"
max = 2.5
unit = "mV"
about = "offset"

[[spec]]
name = "model_agreement"
figure = "sweep.model_error_max_mv"
max = 2.0
unit = "mV"
about = "model against transistors"
