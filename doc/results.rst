.. Written by doc/plots.py from the signoff run folder of the CI run of ea885b0. Do not edit by hand.
   Regenerate with: python3 doc/plots.py RUN_FOLDER --run "CI run of ea885b0" --out doc
   where RUN_FOLDER is that run's build/signoff/erdilb.

Results by corner
-----------------

Every row that the CI run of ea885b0 measured, with the worst value at each corner. Where
a row runs over mismatch samples, the samples column gives the worst of them and their
corner. The last column names the netlist behind the figure.

===========================  =====================  ===========  ===========  ===========  ===========  =====================  ======  =======================
row                          limit                  tt           ss_hot       ss_cold      ff_cold      samples                unit    from
===========================  =====================  ===========  ===========  ===========  ===========  =====================  ======  =======================
tuning_low                   at most 38             36.5905      36.0449      36.4396      37.4349                             GHz     extracted
tuning_high                  at least 39            41.6932      39.6315      40.2116      41.0934                             GHz     extracted
output_power                 at least 0             3.243        1.521        3.604        3.076                               dBm     extracted
locked_in_band               at least 1             1            1            1            1                                           extracted
lock_below                   at least 1000          2000         2000         2000         2000                                MHz     schematic
lock_above                   at least 1000          2000         2000         2000         2000                                MHz     schematic
lock_below_mismatch          at least 1000                                                              2000 (8 at tt)         MHz     schematic
lock_above_mismatch          at least 1000                                                              2000 (8 at tt)         MHz     schematic
startup_time                 at most 5              2.6747       4.0616       3.0919       2.0505                              ns      extracted
main_frequency_typical       38 to 39               38.2952                                                                    GHz     extracted
main_locked                  at least 1             1            1            1            1                                           extracted
count_error                  at most 1              0.45046      0.0553729    0.803876     0.155012                            counts  extracted
total_power                  at most 130            98.5354                                                                    mW      extracted
hbt_vce_sweep                at most 1.6            1.4317       1.3411       1.4004       1.4766                              V       extracted
hbt_vce_chain                at most 1.6            1.3744       1.2707       1.3488       1.4353                              V       extracted
detector_monotonic           at most 0              0            0            0            0                                           schematic
detector_drop                at least 60            71.651       66.382       73.271       75.029                              mV      schematic
detector_monotonic_mismatch  at most 0                                                                  0 (8 at tt)                    schematic
detector_drop_mismatch       at least 60                                                                70.5 (8 at tt)         mV      schematic
model_frequency              at most 1              0.4003       0.3427       0.401        0.4695                              %       model against extracted
flag_38p05                   at least 1             1                                                                                  model
flag_38p95                   at least 1             1                                                                                  model
flag_37p95                   at most 0              0                                                                                  model
flag_39p05                   at most 0              0                                                                                  model
logic_bench                  at most 0              0                                                                                  RTL
logic_reset                  at most 0              0                                                                                  RTL
flow_setup_slack             at least 0             0.408                                                                      ns      routed layout
flow_hold_slack              at least 0             0.0688                                                                     ns      routed layout
flow_violations              at most 0              0                                                                                  routed layout
phase_noise                  at most -90 (stretch)  -100.61      -97.59       -99.55       -101.2                              dBc/Hz  extracted
output_power_test_low        at least 0             3.243        1.521        3.604        3.076                               dBm     extracted
output_power_test_high       at least 0             3.307        1.65         3.702        3.083                               dBm     extracted
lock_drive_amplitude         at least 260                        284.8        417.6                                            mV      extracted
divide_ratio                 127.872 to 128.128     128.007      127.961      127.897      127.997                                     extracted
tuning_monotonic             at least 0             0.4429       0.3396       0.2914       0.5149                              GHz/V   extracted
tuning_settled               at most 1              0.612        0.558        0.45         0.703                               %       extracted
varactor_oxide               at most 1.6            1.4708       1.3262       1.3666       1.5747                              V       extracted
tail_saturation              at least 0             170.6        41           112          272.7                               mV      extracted
divider_ratio_low            at least 127.872       127.99       128.003      128.006      128                                         schematic
divider_ratio_high           at most 128.128        127.999      128.019      128.067      128.008                                     schematic
divider_vce                  at most 1.6            1.20004      1.0474       1.21657      1.29918                             V       schematic
detector_drop_mismatch_hot   at least 60                                                                65.216 (8 at ss_hot)   mV      schematic
buffer_ringdown              at most 1              0.8348       0.7533       0.8213       0.9352                                      extracted
buffer_ringdown_mismatch     at most 1                                                                  0.9544 (8 at ff_cold)          extracted
detector_offset              -3 to 3                0            0            0            0                                   mV      schematic
detector_offset_mismatch     -3 to 3                                                                    7.376 (8 at tt)        mV      schematic
phase_noise_in_band          38 to 39               38.7384      38.6746      38.6779      38.6202                             GHz     extracted
startup_vce                  at most 1.6            1.4373       1.3425       1.401        1.5053                              V       extracted
converter_supply_order       at most 0.1            5.70299e-05  6.26375e-05  2.40985e-05  1.87697e-05                         V       schematic
converter_supply_ramp_fast   at most 0.1            0.0193338    0.0359329    0.0176567    0.0113108                           V       schematic
converter_supply_ramp_slow   at most 0.1            0.000204752  0.000374146  0.00023019   0.000118751                         V       schematic
===========================  =====================  ===========  ===========  ===========  ===========  =====================  ======  =======================

Kvco by band code
-----------------

With TEST high, from the converged frequency of each stair and the VTUNE measured over
its window. The whole-band slope runs from the lowest to the highest stair, and the
least slope is taken between neighbouring stairs.

=======  =========  =========  ==========  ==========  ============  =============
corner   band code  low (GHz)  high (GHz)  span (GHz)  Kvco (GHz/V)  least (GHz/V)
=======  =========  =========  ==========  ==========  ============  =============
tt       0          38.923     41.693      2.770       2.310         0.452
tt       1          37.785     40.333      2.549       2.124         0.507
tt       2          36.593     38.942      2.349       1.958         0.479
tt       3          35.585     37.780      2.195       1.830         0.443
ss_hot   0          37.239     39.632      2.393       1.995         0.340
ss_hot   1          36.045     38.220      2.175       1.813         0.396
ss_hot   2          34.805     36.796      1.991       1.660         0.394
ss_hot   3          33.771     35.633      1.862       1.552         0.379
ss_cold  0          37.622     40.212      2.590       2.158         0.421
ss_cold  1          36.442     38.769      2.327       1.940         0.359
ss_cold  2          35.222     37.345      2.123       1.770         0.314
ss_cold  3          34.198     36.176      1.978       1.649         0.291
ff_cold  0          40.558     43.618      3.060       2.551         0.515
ff_cold  1          39.575     42.452      2.877       2.397         0.546
ff_cold  2          38.417     41.095      2.678       2.233         0.561
ff_cold  3          37.435     39.959      2.524       2.103         0.520
=======  =========  =========  ==========  ==========  ============  =============
