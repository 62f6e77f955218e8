# Sizing tables

We size every block from the tables below, which `make tables` regenerates in about three CPU minutes from the sweep decks in this folder (`gmid.sp`, `cells.sp`, `tspc.sp`, run by `gen_tables.py`). A size is quoted by table and row, for example "gmid_nfet_01v8, L 0.30, Vgs 0.80: gm/ID 11.4, 10.2 uA/um". Device tables are at typical (tt, 27 C) with |Vds| = 0.9 V and W = 2 um in one finger, so ID/W holds for wider devices of the same finger width and is a little off for narrow fingers. Cgg is read from the gate current of a 1 MHz ac run, because the model's own cgg output leaves out the overlap capacitance. Delay tables are 50% to 50% with the input driven by a kit inv_2, and rise or fall names the output edge.

| Table | Holds | Columns |
|---|---|---|
| gmid_nfet_01v8.txt | sky130_fd_pr__nfet_01v8 at L 0.15, 0.3, 0.5, 1.0 um, Vgs 0.1 to 1.8 V | l_um vgs_v id_ua_um gm_id ft_ghz gm_gds vth_v vdsat_v |
| gmid_pfet_01v8.txt | sky130_fd_pr__pfet_01v8, same lengths, vgs_v is \|Vgs\| | as above |
| gmid_nfet_01v8_lvt.txt | sky130_fd_pr__nfet_01v8_lvt, same lengths | as above |
| gmid_pfet_01v8_lvt.txt | sky130_fd_pr__pfet_01v8_lvt at L 0.35 (its shortest), 0.5, 1.0 um | as above |
| delay_cells.txt | sky130_fd_sc_hd inv_1/2/4, buf_1/2, nand2_1, nor2_1, dlygate4sd1_1, dlygate4sd3_1, clkdlybuf4s50_1, dfrtp_1 (CLK to Q), loads 2 to 50 fF | cell load_ff, then rise and fall in ps at typical (tt), slow (ss) and fast (ff) |
| delay_tspc.txt | nine-transistor TSPC flip-flop of `tspc.sp`, NMOS width w, PMOS 2w, L 0.15 um, clock to qb into an equal stage plus 2 fF | w_um, then rise and fall in ps at tt, ss and ff |

Corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V, 125 C) and fast (ff, 1.89 V, -40 C). The delay decks hold no kit resistor or MIM, so the corners' res and cap sections do not change them. Note that dlygate4sd3_1 is slower at typical than at slow or fast (its long-channel stage runs near threshold, where heat speeds it up), so a delay built from it must be checked at all three corners.
