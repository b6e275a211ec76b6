**************************************************************************
* rowsieve_routes.sp  estimated routes between the macro's blocks
**************************************************************************

* The models decks include these lines inside the macro level, so that
* the macro's own schematic holds no ideal element. Each route is metal 3
* over the blocks' metal 2 at 0.15 fF/um, its length taken from the
* floorplan: control and delay chain in the lower-left corner, the
* predecoders above them beside the column periphery, the row drivers
* against the bank's left edge and the data paths below the bank. The
* spines inside the bank and along the data paths are in those blocks'
* extractions, so only the run from the control to the first column or
* data path is here.

* wordline enable and addresses, control to the predecoders, 60 um
cr_wl_en   wl_en   vss  9f
cr_la0     la0     vss  9f
cr_la1     la1     vss  9f
cr_la2     la2     vss  9f
cr_la3     la3     vss  9f

* delay chain beside the control, 15 um each way
cr_dly_in  dly_in  vss  2.25f
cr_dly_out dly_out vss  2.25f

* column spines, control to the bank's first column, 25 um
cr_pch_b   pch_b   vss  3.75f
cr_wen     wen     vss  3.75f
cr_se      se      vss  3.75f

* data path spines, control to the first data path, 15 um
cr_ltw     ltw     vss  2.25f
cr_ltw_b   ltw_b   vss  2.25f
cr_tsel    tsel    vss  2.25f
cr_tsel_b  tsel_b  vss  2.25f
