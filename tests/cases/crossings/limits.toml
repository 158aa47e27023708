kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "trim.s21_min_db"
min = 12.0
unit = "dB"
about = "S21 over the band"

[[spec]]
name = "noise"
figure = "trim.nf_max_db"
max = 4.0
unit = "dB"
about = "spot NF over the band"

[[spec]]
name = "noise_mismatch"
figure = "trim.nf_max_db"
max = 4.5
unit = "dB"
samples = 10

[[spec]]
name = "noise_typical"
figure = "trim.nf_max_db"
max = 2.8
unit = "dB"
corners = ["tt"]
reason = "a goal at the typical corner"

[[spec]]
name = "code_swept"
figure = "trim.code"
stretch = true
about = "trim code"

[[spec]]
name = "sum"
figure = "op.v_s_code4"
min = 0.3
max = 0.6
unit = "V"
about = "V(s), code 4"
