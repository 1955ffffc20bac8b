# Port order of every leaf cell, as its symbol and netlist give it.
# symbol.tcl types the symbols from this list; edit here, then run `make symbols`.
set pins {
    ppn10t          {wl:in rwl:in wbl:inout wblb:inout rbl:inout vdd:inout vss:inout}
    ppn10t_replica  {wl:in rwl:in wbl:inout wblb:inout rbl:inout vdd:inout vss:inout}
    dff             {d:in clk:in q:out q_n:out vdd:inout vss:inout}
    predecoder      {a0:in a0_n:in a1:in a1_n:in p0:out p1:out p2:out p3:out vdd:inout vss:inout}
    decoder_replica {rpulse:in wpulse:in ren:out wen:out vdd:inout vss:inout}
    row_driver      {pa:in pb:in wen:in ren:in wl:out rwl:out vdd:inout vss:inout}
    write_driver    {d:in wen:in wl_rep:in wbl:out wblb:out vdd:inout vss:inout}
    precharge       {pre_n:in rbl:inout vdd:inout}
    sense_latch     {sae:in rbl:in vref:in clr_n:in q:out vdd:inout vss:inout}
    delay_line      {start:in code0:in code1:in code2:in code3:in ibias:inout sae:out vdd:inout vss:inout}
    timing_ctrl     {clk:in rst_n:in we:in re:in cal_done:in cal_read:in rd:in wr:in sae:in rd_d:out wr_d:out pre_n:out rpulse:out wpulse:out start:out clr_rep_n:out vdd:inout vss:inout}
}
