# Detector bench without a vdd source

The detector has no vdd pin, and the first envdet bench drove enh, enhb and ready as vddh steps. signoff refused the envdet_step row because the deck never used {vdd} (run envdet1), so the block configuration failed at spec although DRC and LVS passed.

The bench now drives en and the ready delay at {vdd} and takes them to vddh with ideal behavioural level shifts, as the bias block does in the macro. The row then read 59.74 mV at tt, 60.80 mV at ss_cold and 57.84 mV at ff_hot on the extracted detector (run envdet-2).
