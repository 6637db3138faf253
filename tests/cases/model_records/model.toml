# ----------------------------------------------------------------------------
# model.toml  One corner at two temperatures for test_records.py
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[spec]]
name    = "model_zt_temp"
figure  = "model.zt_1k"
unit    = "Mohm"
stretch = true
at      = {temp = [27, 85]}
