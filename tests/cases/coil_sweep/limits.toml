[[spec]]
name = "tnet_amp"
figure = "balun_ac.tnet_amp_err_db"
max = 2

[[spec]]
name = "tnet_phase"
figure = "balun_ac.tnet_phase_err_deg"
max = 15

[[spec]]
name = "tnet_phase_ct_strap"
figure = "balun_ac.tnet_phase_err_deg"
max = 15

[[spec]]
name = "tank_tuning"
figure = "tank_ac.tank_gain_f0_hz"
min = 340e6
