[[spec]]
name = "lock"
figure = "loop.locked"
min = 1
about = "the loop locks"

[[spec]]
name = "static_phase_error"
figure = "loop.phase_error_ps"
max = 50
about = "static error"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 8
about = "jitter estimate"
