`timescale 1ns/1ps

// VREF of the model over temperature, one line a point; the parameters come from model_params.svh
module model_sweep;

    real        temp_c, vdd, vos, start, stop, step;
    real        vref, last;
    logic [4:0] trim;
    logic       cmp;
    int         code, points, waits;

    bandgap_model #(
`include "model_params.svh"
    ) dut (
        .temp_c(temp_c), .vdd(vdd), .vos(vos), .trim(trim), .hold(1'b0), .tie(1'b0), .comp_en(1'b0),
        .comp_clk(1'b0), .cmp(cmp), .vref(vref)
    );

    initial begin
        if (!($value$plusargs("vdd=%f", vdd) && $value$plusargs("code=%d", code)
              && $value$plusargs("start=%f", start) && $value$plusargs("stop=%f", stop)
              && $value$plusargs("step=%f", step))) begin
            $display("model_sweep: needs +vdd +code +start +stop +step");
            $fatal(1);
        end
        vos    = 0.0;
        trim   = code[4:0];
        points = $rtoi((stop - start) / step + 0.5) + 1;

        for (int i = 0; i < points; i++) begin
            temp_c = start + i * step;

            // wait for VREF to settle, a microsecond at a time
            waits = 0;
            do begin
                last = vref;
                #1000;
                waits++;
            end while (vref != last && waits < 10000);
            if (vref != last) begin
                $display("model_sweep: VREF still moving at %0.3f C", temp_c);
                $fatal(1);
            end
            $display("vref %0.3f %0.9f", temp_c, vref);
        end
        $finish;
    end

endmodule
