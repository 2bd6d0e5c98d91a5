# ring core sizes
::sizer::require ring_device device npn13G2
::sizer::require ring_nx geometry npn13G2 nx
::sizer::require ring_we_um geometry npn13G2 we_um
::sizer::require ring_le_um geometry npn13G2 le_um
::sizer::require ring_parallel integer 1 4
::sizer::require ring_if_side choice collector emitter
::sizer::require ring_base_ohm number 0 80

# side of the cmim across the IF pins and of each base's cmim to VSS; 0 draws none
::sizer::require ring_if_cap_um optional cap_cmim w_um
::sizer::require ring_base_cap_um optional cap_cmim w_um

# bias law targets for the core-bias generator
::sizer::require law_vbias_v number 0.4 0.9
::sizer::require law_temp_c number -40 125
::sizer::require law_slope_mv_per_k number -2.0 0.0
