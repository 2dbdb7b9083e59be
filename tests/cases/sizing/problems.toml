# Common-source cases of "Fundamentals of Analog & Mixed Signal VLSI Design,
# Exercise 5" (C. Enz, EPFL), Problems 1 to 6, worked by hand on the process of
# its Table 1. Figures are in SI units and rounded to four digits. Velocity
# saturation is kept in every case with lambda_c = L_sat / L_eff, where
#   e(IC) = G_m n U_T / I_D = (sqrt((lambda_c IC + 1)^2 + 4 IC) - 1) / (IC (lambda_c (lambda_c IC + 1) + 2))
#   W_eff = L_eff I_D / (IC I_spec_square), G_ds = I_D / (lambda L_eff), A_dc = G_m / G_ds

tolerance = 0.01

# Problem 1, long channel: G_m = 2 pi 100 MHz 1 pF = 628.3 uS,
# L_eff = 0.924 um, lambda_c = 0.02814, e(1) = 0.6155,
# I_b = G_m n U_T / e = 33.58 uA, W_eff / L_eff = 33.58 uA / 715 nA = 46.96
[[case]]
name = "problem 1 long"
args = ["--fu", "100e6", "--cl", "1e-12", "--ic", "1", "--l", "1e-6", "--ut", "25.9e-3"]
expected = { gm = 628.3e-6, gms = 0.6155, ib = 33.58e-6, power = 60.44e-6, ispec = 33.58e-6, weff = 43.39e-6, w = 43.34e-6, leff = 0.924e-6, gds = 1.817e-6, adc = 345.8, fu = 100e6 }

# Problem 1, short channel: L_eff = 0.104 um, lambda_c = 0.25, e(1) = 0.5875
[[case]]
name = "problem 1 short"
args = ["--fu", "100e6", "--cl", "1e-12", "--ic", "1", "--l", "180e-9", "--ut", "25.9e-3"]
expected = { gm = 628.3e-6, gms = 0.5875, ib = 35.18e-6, power = 63.33e-6, ispec = 35.18e-6, weff = 5.117e-6, w = 5.063e-6, leff = 0.104e-6, gds = 16.91e-6, adc = 37.15, fu = 100e6 }

# Problem 2: I_b = 100 uW / 1.8 V = 55.56 uA, G_m = I_b e / (n U_T)
[[case]]
name = "problem 2 long"
args = ["--power", "100e-6", "--cl", "1e-12", "--ic", "1", "--l", "1e-6"]
expected = { ib = 55.56e-6, gm = 1.042e-3, fu = 165.9e6, ispec = 55.56e-6, weff = 71.79e-6, w = 71.74e-6, gds = 3.006e-6, adc = 346.7 }

[[case]]
name = "problem 2 short"
args = ["--power", "100e-6", "--cl", "1e-12", "--ic", "1", "--l", "180e-9"]
expected = { ib = 55.56e-6, gm = 994.9e-6, fu = 158.3e6, ispec = 55.56e-6, weff = 8.081e-6, w = 8.027e-6, gds = 26.71e-6, adc = 37.25 }

# Problem 3 with I_b = 4 uA. The exercise gives 400 nA, which asks for
# G_m / I_D = 141 /V above the weak-inversion limit of 30.5 /V (see below).
# e = 56.55 uS 1.27 25.83 mV / 4 uA = 0.4638, solved for IC = 2.454
[[case]]
name = "problem 3 at 4 uA"
args = ["--fu", "9e6", "--ib", "4e-6", "--cl", "1e-12", "--l", "1e-6"]
expected = { gm = 56.55e-6, ic = 2.454, gms = 1.138, ispec = 1.630e-6, weff = 2.106e-6, w = 2.052e-6, gds = 216.5e-9, adc = 261.3 }

# Problem 4: G_m = 4 q U_T gamma / S_nth = 13.24 uS with S_nth = (30 nV)^2/Hz,
# W_eff L_eff = K_F / (C_ox S_nth f_k) = 10.66 um^2, W_eff / L_eff = 0.9842
[[case]]
name = "problem 4"
args = ["--snth", "9e-16", "--fk", "1e5", "--gamma", "0.72", "--ic", "1", "--cl", "1e-12"]
expected = { gm = 13.24e-6, area = 10.66e-12, ib = 703.7e-9, ispec = 703.7e-9, weff = 3.239e-6, leff = 3.291e-6, w = 3.185e-6, l = 3.367e-6, gds = 10.69e-9, adc = 1239, fu = 2.108e6 }

# Problem 5: I_D = 2 pi f_u C_L0 n U_T IC / (g_ms - 2 pi f_u C_W L_eff n U_T / I_spec_square),
# minimised over IC. Without velocity saturation the minimum is at
# g_ms = a + sqrt(a^2 + a), a = 7.771e-3, so IC = 0.1055 and I_D = 122.9 nA.
[[case]]
name = "problem 5"
args = ["--fu", "25e6", "--cl0", "20e-15", "--cw", "1.167e-9", "--l", "1e-6"]
expected = { ic = 0.1049, ib = 123.1e-9, gm = 3.419e-6, ispec = 1.173e-6, weff = 1.516e-6, w = 1.462e-6, cl = 21.77e-15, gds = 6.659e-9, adc = 513.5, fu = 25e6 }
tolerances = { ic = 0.02 }

# Problem 6: L_eff = A_dc n U_T / (lambda e(IC)) in the expression of Problem 5.
# Without velocity saturation g_ms = sqrt(b) / (1 - sqrt(b)), b = 1.379e-3, IC = 0.0401.
[[case]]
name = "problem 6"
args = ["--fu", "25e6", "--cl0", "20e-15", "--cw", "1.167e-9", "--adc", "100"]
expected = { ic = 0.03866, ib = 111.5e-9, gm = 3.268e-6, leff = 0.1706e-6, l = 0.2466e-6, weff = 0.6883e-6, w = 0.6343e-6, cl = 20.80e-15, gds = 32.68e-9, adc = 100, fu = 25e6 }
tolerances = { ic = 0.02 }

# specifications that no IC can meet
[[infeasible]]
name = "problem 3 as given"
args = ["--fu", "9e6", "--ib", "400e-9", "--cl", "1e-12", "--l", "1e-6"]
message = "weak-inversion limit"

[[infeasible]]
name = "self-loading beyond reach"
args = ["--fu", "200e9", "--cl0", "20e-15", "--cw", "1.167e-9", "--l", "1e-6"]
message = "no bias current reaches"
