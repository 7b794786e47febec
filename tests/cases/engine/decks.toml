# Decks for the RC step circuits, whose 50 % delay is ln(2) ns

[good]
commands = ["tran 1p 5n", "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1"]
values = ["delay"]

[no_device]
commands = ["alter @r9[resistance]=2k", "tran 1p 5n", "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1"]
values = ["delay"]

[exit]
commands = ["source /nonexistent/asnear/deck.cir", "tran 1p 5n"]

[readback]
commands = ["tran 1p 5n"]
alters = [["r1", "noisy", 0.5]]

[no_parameter]
commands = ["tran 1p 5n"]
alters = [["r1", "nosuch", 1.0]]

[double_resistance]
commands = ["tran 1p 5n", "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1"]
values = ["delay"]
alters = [["r1", "resistance", 2000.0]]

[meas_fails]
commands = ["tran 1p 5n", "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1"]
values = ["delay"]

[not_produced]
commands = ["tran 1p 5n"]
values = ["delay"]

[not_finite]
commands = ["tran 1p 5n", "let logzero = ln(0)"]
values = ["logzero"]

[bad_let]
commands = ["tran 1p 5n", "let twice = nosuch * 2"]
values = ["twice"]

[at_points]
commands = ["tran 1p 1n"]

[past_points]
commands = ["tran 1p 1.001n"]

[past_points_first]
commands = ["tran 1p 1.001n", "tran 1p 0.5n"]

[past_points_last]
commands = ["tran 1p 0.5n", "tran 1p 1.001n"]

[garbled_tran]
commands = ["tran 1p fivens"]

[sets_variable]
commands = ["set interp", "tran 1p 5n"]

[crash]
commands = ["show all"]
