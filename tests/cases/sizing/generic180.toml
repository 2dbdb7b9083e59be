# n-channel transistor of the generic 180 nm CMOS process, Table 1 of
# "Fundamentals of Analog & Mixed Signal VLSI Design, Exercise 5"
# (C. Enz, EPFL, 16 October 2024), in SI units

vdd = 1.8              # V
cox = 8.443e-3         # F/m^2 (8.443 fF/um^2)
w_min = 200e-9         # m
l_min = 180e-9         # m
delta_w = 54e-9        # m, W_eff = W + delta_w
delta_l = -76e-9       # m, L_eff = L + delta_l
vt0 = 0.455            # V
n = 1.27
ispec_square = 715e-9  # A
l_sat = 26e-9          # m
lambda = 20e6          # V/m (20 V/um), V_A = lambda * L_eff
kf = 8.1e-24           # J
rho = 5.794e-2         # V m^2 / (A s)
cj = 1e-3              # F/m^2 (1 fF/um^2)
cjsw = 0.2e-9          # F/m (0.2 fF/um)
cgso = 0.366e-9        # F/m (0.366 fF/um)
cgdo = 0.366e-9        # F/m
cgbo = 0.0             # F/m
