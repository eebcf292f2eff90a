# Budget inputs for three corners
#
# The steps are the detector study's figures through 1 MOhm. The densities
# are synthetic, white noise of 0.25 uV/rtHz with a 1/f corner at 20 kHz,
# scaled per corner, and the currents are the typical block budgets.

set budget_knobs {
    gain_db 30
    chain_pole_hz 20e3
    chain_poles 2
    loop_tau_s 25e-6
    threshold_ratio 0.45
    hysteresis_v 10e-3
    sample_s 70e-6
    run_s 500e-6
    integrator_gm_s 1e-6
    leakage_a 80e-12
    bleed_a 100e-12
    offset_sigma_v 1e-3
    chain_noise_v_per_rthz 50e-9
    noise_factor 4.5
    offset_sigmas 4
    target_k 1.41
}

set budget_currents {bias 0.4e-6 detector 1.12e-6 amp 0.5e-6 canceller 0.15e-6 comparator 0.25e-6}

set budget_points [list \
    [dict create corner tt temp 27 step_v 1.85e-3 currents $budget_currents density {
        {10 1.12e-05} {30 6.46e-06} {100 3.54e-06} {300 2.06e-06} {1e3 1.15e-06} {3e3 6.92e-07}
        {1e4 4.33e-07} {3e4 3.23e-07} {1e5 2.74e-07} {3e5 2.58e-07} {1e6 2.52e-07}}] \
    [dict create corner ss_cold temp -40 step_v 2.65e-3 currents $budget_currents density {
        {10 1.29e-05} {30 7.43e-06} {100 4.08e-06} {300 2.36e-06} {1e3 1.32e-06} {3e3 7.96e-07}
        {1e4 4.98e-07} {3e4 3.71e-07} {1e5 3.15e-07} {3e5 2.97e-07} {1e6 2.9e-07}}] \
    [dict create corner ff_hot temp 85 step_v 1.37e-3 currents $budget_currents density {
        {10 1.01e-05} {30 5.81e-06} {100 3.19e-06} {300 1.85e-06} {1e3 1.03e-06} {3e3 6.23e-07}
        {1e4 3.9e-07} {3e4 2.9e-07} {1e5 2.46e-07} {3e5 2.32e-07} {1e6 2.27e-07}}]]
