# ==============================================================================
#  results.tcl   Written characterisation results at four conditions
# ==============================================================================
# The worst binding figures are gain 57.40 dB and GBW 54.50 MHz at
# ff_125_1v62, PM 66.10 deg at ss_m40_1v98, supply 700.0 uA at tt_27_1v98,
# slew 32.00 V/us on the falling edge at ss_m40_1v62 and offset sigma
# 1.900 mV at ff_125_1v62. The rising edge at ss_m40_1v62 has not settled.

set results [dict create]

dict set results samples 30

dict set results provenance {
    command  "munvik characterise --samples 30"
    hash     1a2b3c4
    changed  {benches/step.sp munvik/size.tcl}
    netlist  build/netlist/folded_cascode.spice
    digest   0123456789ab
    ngspice  ngspice-45
}

dict set results measured {
    tt_27_1v98 {
        gain_db 61.70  gbw_mhz 78.80  pm_deg 70.40  idd_ua 700.0
        slew_rise 55.80  slew_fall 53.90  settle_rise 20.10  settle_fall 21.30
        psrr_db 58.2  cmrr_db 80.5  vn_nv 7.10  swing_vpp 1.200
        offset_mean 1.100  offset_sigma 0.900  offset_count 30
    }
    ss_m40_1v62 {
        gain_db 64.00  gbw_mhz 97.10  pm_deg 67.80  idd_ua 644.0
        slew_rise 52.30  slew_fall 32.00  settle_rise unsettled  settle_fall 24.50
        psrr_db 55.0  cmrr_db 78.0  vn_nv 6.20  swing_vpp 0.950
        offset_mean 1.300  offset_sigma 1.200  offset_count 30
    }
    ss_m40_1v98 {
        gain_db 64.50  gbw_mhz 101.60  pm_deg 66.10  idd_ua 674.0
        slew_rise 54.80  slew_fall 53.90  settle_rise 19.00  settle_fall 19.50
        psrr_db 60.1  cmrr_db 83.2  vn_nv 6.00  swing_vpp 1.300
        offset_mean 1.250  offset_sigma 1.100  offset_count 30
    }
    ff_125_1v62 {
        gain_db 57.40  gbw_mhz 54.50  pm_deg 73.70  idd_ua 675.0
        slew_rise 54.40  slew_fall 51.40  settle_rise 22.00  settle_fall 23.00
        psrr_db 52.3  cmrr_db 75.4  vn_nv 9.10  swing_vpp 0.700
        offset_mean 0.900  offset_sigma 1.900  offset_count 30
    }
}

# Predicted figures. The worst ratio of each is at ff_125_1v62, except the
# supply current's, 0.9 at tt_27_1v98.
dict set results predictions {
    tt_27_1v98 {
        dc_gain 61.70  gbw 78.80  phase_margin 70.40  supply_current 630.0
        slew_rise 55.80  slew_fall 53.90  offset_sigma 0.900
        output_swing 1.200  input_noise 7.10
    }
    ss_m40_1v62 {
        dc_gain 64.00  gbw 97.10  phase_margin 67.80  supply_current 644.0
        slew_rise 52.30  slew_fall 32.00  offset_sigma 1.200
        output_swing 0.950  input_noise 6.20
    }
    ss_m40_1v98 {
        dc_gain 64.50  gbw 101.60  phase_margin 66.10  supply_current 674.0
        slew_rise 54.80  slew_fall 53.90  offset_sigma 1.100
        output_swing 1.300  input_noise 6.00
    }
    ff_125_1v62 {
        dc_gain 63.14  gbw 59.95  phase_margin 81.07  supply_current 675.0
        slew_rise 59.84  slew_fall 56.54  offset_sigma 1.520
        output_swing 0.560  input_noise 10.01
    }
}
