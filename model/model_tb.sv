`timescale 1ps / 1fs

module model_tb;

    `include "fit.svh"

    real supply, first_ps, period_ps;
    integer code, pulses, file, launched;
    logic trig;
    logic test_out, busy;
    real v_antenna;
    string out;

    scuwa_model #(
        .TAU0_PS(TAU0_PS), .TAU1_PS(TAU1_PS), .KV_PS_V(KV_PS_V), .KC(KC), .LEAD_PS(LEAD_PS),
        .OPEN_RISE_PS(OPEN_RISE_PS), .CLOSE_RISE_PS(CLOSE_RISE_PS),
        .OPEN_FALL_PS(OPEN_FALL_PS), .CLOSE_FALL_PS(CLOSE_FALL_PS), .EDGE_PS(EDGE_PS),
        .KP_A(KP_A), .VT_V(VT_V), .ALPHA(ALPHA), .VK_V(VK_V),
        .CD_F(CD_F), .CS_F(CS_F), .CP_F(CP_F)
    ) dut (
        .trig(trig), .tune(code[3:0]), .width(2'b10), .tx_en(1'b1), .test_en(1'b0), .vdd(supply),
        .test_out(test_out), .v_antenna(v_antenna), .busy(busy)
    );

    // trigger edges, alternately rising and falling, from first_ps on every period_ps
    initial begin
        trig = 1'b0;
        launched = 0;
        if (!$value$plusargs("vdd=%f", supply) || !$value$plusargs("code=%d", code)
                || !$value$plusargs("pulses=%d", pulses) || !$value$plusargs("first_ps=%f", first_ps)
                || !$value$plusargs("period_ps=%f", period_ps) || !$value$plusargs("out=%s", out))
            $fatal(1, "model_tb: needs +vdd +code +pulses +first_ps +period_ps +out");
        if (code < 0 || code > 15 || pulses < 1)
            $fatal(1, "model_tb: code %0d or pulse count %0d out of range", code, pulses);
        file = $fopen(out, "w");
        if (file == 0)
            $fatal(1, "model_tb: cannot write %s", out);
        $fdisplay(file, "time v(antenna) pulse");

        #(first_ps);
        repeat (pulses) begin
            trig = ~trig;
            launched++;
            #(period_ps);
        end
        wait (!busy);
        $fclose(file);
        $display("model_tb: %0d pulses done at %0.1f ps", launched, $realtime);
        $finish;
    end

    always @(dut.stepped)
        $fdisplay(file, "%.13e %.9e %0d", $realtime * 1.0e-12, v_antenna, launched - 1);

endmodule
