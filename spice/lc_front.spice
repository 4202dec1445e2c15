* lc_front: one lobe-charge channel, the analog part (not a listed cell; decks include it)
*
* Supplies VDDA 3.3 V +-10 % (every block), VDDL 1.2 V +-10 % (the level shifters' inputs and
* the comparator's COUT stage). Static current from VDDA about 18 uA at tt: CSA 10.5,
* follower 2, comparator 1.5, bias 4 with the 1 uA of IREF (bench power: analog_uw).
* One of each block and nine level shifters, one for each sequencer control:
*   lc_bias  IREF (1 uA into the pin) -> VBN VBNS (sampled in reset) VCN VCP VBP
*   lc_core  CSA, feedback network, follower: DET -> OUT -> SFO
*   lc_sh    three hold capacitors HRL HRH HS on VDDA, sampled from SFO
*   lc_cmp   two-threshold chopper comparator on SFO -> COUT (1.2 V, high = threshold crossed)
*   lc_ls x9 RST GSW SRL SRH SS AZ THR THL THH (1.2 V, 1 = switch closed) -> VDDA-level pairs
* Polarity of each switch: RST drives the PMOS reset switch through the complement (RSTB low =
* closed); GSW drives the NMOS-led gain switch through the true output and its dummy and PMOS
* half through the complement; the sampling switches and the comparator's switches take both.
*
* Ports: VDDA VDDL VSS DET IREF VTHR VTHL VTHH RST GSW SRL SRH SS AZ THR THL THH COUT HRL HRH HS
*   DET      detector node (the detector's capacitance and its charge are the bench's)
*   IREF     1 uA bias current into the pin
*   VTHR/L/H comparator reference, event threshold and high threshold voltages (bench or column)
*   OUT and SFO are inner nets: probe them as v(x<inst>.out) and v(x<inst>.sfo).
.include lc_bias_est.spice
.include lc_core_est.spice
.include lc_sh_est.spice
.include lc_cmp_est.spice
.include lc_ls_est.spice
.subckt lc_front VDDA VDDL VSS DET IREF VTHR VTHL VTHH RST GSW SRL SRH SS AZ THR THL THH COUT
+ HRL HRH HS
xbias VDDA VSS IREF rst_h vbn vbns vcn vcp vbp lc_bias
xcore VDDA VSS DET out sfo rst_b gsw_h gsw_b vbns vcn vcp vbp lc_core
xsh VDDA VSS sfo srl_h srl_b srh_h srh_b ss_h ss_b HRL HRH HS lc_sh
xcmp VDDA VDDL VSS sfo VTHR VTHL VTHH az_h az_b thr_h thr_b thl_h thl_b thh_h thh_b vbn COUT
+ lc_cmp
* level shifters: IN at 1.2 V from the sequencer's buffers, OUT/OUTB at VDDA levels
xlsrst VDDA VDDL VSS RST rst_h rst_b lc_ls
xlsgsw VDDA VDDL VSS GSW gsw_h gsw_b lc_ls
xlssrl VDDA VDDL VSS SRL srl_h srl_b lc_ls
xlssrh VDDA VDDL VSS SRH srh_h srh_b lc_ls
xlsss VDDA VDDL VSS SS ss_h ss_b lc_ls
xlsaz VDDA VDDL VSS AZ az_h az_b lc_ls
xlsthr VDDA VDDL VSS THR thr_h thr_b lc_ls
xlsthl VDDA VDDL VSS THL thl_h thl_b lc_ls
xlsthh VDDA VDDL VSS THH thh_h thh_b lc_ls
* the sensor's pad on DET, an estimate until the pixel is drawn: TopMetal2 only, at most 10 um
* (a fine-pitch bump site), no TopMetal1 under it, over a Metal5 VDDA shield that reaches 8 um
* past its edge. The kit's Magic tech gives TopMetal2 over Metal5 6.4 aF/um2 and 37 aF/um of
* edge: about 2.1 fF for 10 um; budget 2.2 fF to VDDA and 16 aF to VSS (what the shield's far
* edge leaves to the substrate)
xcwpad_a DET VDDA cparasitic c=2.2f
xcwpad_g DET VSS cparasitic c=0.016f
* rst_h drives the sampling switch of the CSA load's bias in lc_bias
xcwrsth rst_h VSS cparasitic c=1.5f
* wire loads between the blocks (estimates: routes of 20 to 50 um in the pixel)
* SFO: follower to the three sampling switches and the comparator's Cc, about 50 um
xcwsfo sfo VSS cparasitic c=3f
* bias lines across the pixel, about 30 um each
xcwvbn vbn VSS cparasitic c=2f
xcwvbns vbns VSS cparasitic c=2f
xcwvcn vcn VSS cparasitic c=2f
xcwvcp vcp VSS cparasitic c=2f
xcwvbp vbp VSS cparasitic c=2f
* control lines from the shifters to their switches, about 20 um each
xcwrstb rst_b VSS cparasitic c=1.5f
xcwgswh gsw_h VSS cparasitic c=1.5f
xcwgswb gsw_b VSS cparasitic c=1.5f
xcwsrlh srl_h VSS cparasitic c=1.5f
xcwsrlb srl_b VSS cparasitic c=1.5f
xcwsrhh srh_h VSS cparasitic c=1.5f
xcwsrhb srh_b VSS cparasitic c=1.5f
xcwssh ss_h VSS cparasitic c=1.5f
xcwssb ss_b VSS cparasitic c=1.5f
xcwazh az_h VSS cparasitic c=1.5f
xcwazb az_b VSS cparasitic c=1.5f
xcwthrh thr_h VSS cparasitic c=1.5f
xcwthrb thr_b VSS cparasitic c=1.5f
xcwthlh thl_h VSS cparasitic c=1.5f
xcwthlb thl_b VSS cparasitic c=1.5f
xcwthhh thh_h VSS cparasitic c=1.5f
xcwthhb thh_b VSS cparasitic c=1.5f
.ends lc_front
