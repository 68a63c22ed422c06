# envelopes of synthetic wake records, which tests/test_bench_posts.py builds with 1 ns steps, the
# deck's step over the 0.55 us before PD rises again at 3 us, and 1 ns steps from there to 4 us.
# The envelope is its final value times 10^(level/20): asleep_db before PD falls, a ramp from -10 dB
# at the edge to 0 dB 1 us later (1 dB low at 0.9 us after the edge), and a triangular bump of
# bump_db at 1.8 us, 0.2 us wide on each side. The post script's mean over one LO period lags the
# envelope by half a period, 0.55 ns. dc_fraction adds a differential DC offset to I and to Q, each
# that fraction over sqrt(2) of the envelope, as mismatch does. After the second edge the envelope
# is after_db, -40 dB unless a case sets it.

[reference_dead]
wakes = false
refused = "did not wake"

[pd_held_high]
pd_falls = false
wakes = false
refused = "v(pd)"

[asleep_just_quiet]
asleep_db = -20.1
t_wake_us = 0.90055

[asleep_too_loud]
asleep_db = -19.9
refused = "did not wake"

[settles_just_inside]
bump_db = 0.98
t_wake_us = 0.90055

[settles_just_outside]
bump_db = 1.02
t_wake_us = 1.60447

# the wake's windows end at 3 us, and a wake just past the 2 us of wake_time still gives a figure
[settles_past_the_limit]
bump_at_us = 2.2
bump_db = 1.02
t_wake_us = 2.00447

[still_settling]
bump_at_us = 2.7
bump_db = 2.0
refused = "no settling time"

# mismatch leaves up to 16 % of the IF amplitude as DC at the outputs (8 samples at ss_cold), and the
# envelope of vI and vQ then ripples at the IF rate; the mixer's wake is still 0.9 us
[dc_offset]
dc_fraction = 0.16
t_wake_us = 0.90055
miss = "wake_dc_offset"

# PD rises again at 3 us and the envelope falls 40 dB at once: the wake time and the final gain are
# taken before that edge, so they are those of settles_just_inside
[second_edge_after_settling]
bump_db = 0.98
after_db = -40.0
t_wake_us = 0.90055

# the envelope rises 6 dB after the second edge, as a mixer that does not power down would not, and
# the wake figures still end at the edge
[second_edge_loud]
after_db = 6.0
t_wake_us = 0.90055

# PD never rises again, so the record does not hold power-down entered from operation
[pd_not_raised_again]
pd_rises = false
refused = "v(pd)"
