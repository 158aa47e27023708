kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "s21"
figure = "trim.s21_min_db"
min = 12.0
unit = "dB"
about = "S21, 50 MHz to 1.2 GHz, chosen code"

[[spec]]
name = "nf"
figure = "trim.nf_max_db"
max = 4.0
unit = "dB"
about = "spot NF, 100 MHz to 1 GHz, chosen code"

[[spec]]
name = "share_mismatch"
figure = "trim.share_pct"
max = 15.0
unit = "%"
about = "share over mismatch"
samples = 2
at = { vdd = 1.08, temp = [-20, 85] }

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -12.0
unit = "dBm"
about = "IIP3, model"

[[spec]]
name = "off_current"
figure = "wake.off_ua"
max = 1.0
unit = "uA"
about = "supply current with pd high"
corners = ["tt"]
reason = "held at the typical corner alone"

[[spec]]
name = "wake"
figure = "wake.wake_us"
max = 1.0
unit = "us"
about = "wake from pd falling"

[[spec]]
name = "code_swept"
figure = "trim.code"
stretch = true
about = "trim code chosen by the sweep"

[[spec]]
name = "nf_typical"
figure = "trim.nf_max_db"
max = 2.8
stretch = true
unit = "dB"
about = "spot NF, typical corner"
corners = ["tt"]
reason = "a stretch goal at the typical corner"
