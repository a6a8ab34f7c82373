`timescale 1ns / 1ps

module logic_unit_tb;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       standby = 1'b0;
    logic       reg_we = 1'b0;
    logic [1:0] reg_addr = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       div_clk = 1'b0;
    logic       lockwin = 1'b0;
    logic       goodwin = 1'b0;

    logic       lock;
    logic [7:0] reg_rdata;
    logic       ref_en, bias_en, cp_en, ring_en, preset, div_rst;
    logic [3:0] band;
    logic [2:0] div_p;
    logic       div_ext;
    logic       clk_good;

    kg_ctrl dut (.*);

    always #10 ref_clk = ~ref_clk;

    // loop stand-in: the divided clock follows the band table at the preset voltage
    // while the pump is off, and the loop locks where the target is within the band's range
    real scale = 1.0;
    real low_share = 0.8;
    real high_share = 1.25;
    real target_mhz;
    real ring_mhz;
    int  ratio;
    int  failures = 0;
    int  searches = 0;
    int  closed_cycles = 0;
    logic upset = 1'b0;
    logic reachable;

    function automatic real band_mhz(input int code);
        return scale * (300.0 + 60.0 * code);
    endfunction

    assign ratio = div_ext ? 8 + div_p : 16;
    assign target_mhz = 50.0 * ratio;
    assign reachable = target_mhz >= low_share * band_mhz(band)
                       && target_mhz <= high_share * band_mhz(band);

    always @* begin
        if (cp_en && reachable)
            ring_mhz = target_mhz;
        else if (cp_en && target_mhz > band_mhz(band))
            ring_mhz = high_share * band_mhz(band);
        else if (cp_en)
            ring_mhz = low_share * band_mhz(band);
        else
            ring_mhz = band_mhz(band);
    end

    initial forever begin
        if (div_rst === 1'b0 && ring_en === 1'b1) begin
            #(500.0 * ratio / ring_mhz) div_clk = ~div_clk;
        end else begin
            div_clk = 1'b0;
            #1;
        end
    end

    // the window is reached 30 cycles after the loop closes
    always @(posedge ref_clk) begin
        closed_cycles <= cp_en ? closed_cycles + 1 : 0;
        lockwin <= #2 cp_en && reachable && closed_cycles > 30 && !upset;
        goodwin <= #2 cp_en && reachable && closed_cycles > 40 && !upset;
    end

    always @(posedge ref_clk) if (dut.sequencer.state == dut.sequencer.PREPARE
                                  && dut.sequencer.next == dut.sequencer.SEARCH)
        searches <= searches + 1;

    task automatic write(input logic [1:0] address, input logic [7:0] data);
        @(posedge ref_clk);
        #1 reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(posedge ref_clk);
        #1 reg_we = 1'b0;
    endtask

    task automatic read(input logic [1:0] address, output logic [7:0] data);
        @(posedge ref_clk);
        #1 reg_addr = address;
        #1 data = reg_rdata;
    endtask

    task automatic check(input string name, input logic good);
        if (good)
            $display("ok %s", name);
        else begin
            failures++;
            $display("FAIL %s at %0t ns: band %0d N %0d lock %b searches %0d", name, $time, band,
                     ratio, lock, searches);
        end
    endtask

    task automatic wait_lock(input real limit_ns, output logic locked);
        real start;
        start = $realtime;
        locked = 1'b0;
        while ($realtime - start < limit_ns && !locked) begin
            @(posedge ref_clk);
            locked = lock;
        end
    endtask

    logic [7:0] value;
    logic       locked;
    int         earlier;
    real        start;

    initial begin
        rst_n = 1'b0;
        #95 rst_n = 1'b1;

        // cold start: 800 MHz lies between bands 8 and 9, band 8 counts closer to 64
        start = $realtime;
        wait_lock(20000, locked);
        check("cold start locks", locked);
        check("cold start keeps band 8", band == 4'd8);
        $display("cold start %0.2f us", ($realtime - start) / 1000.0);
        read(2'd3, value);
        check("cold start cal_done", value[2] && !value[3] && !value[1]);

        // refused divide ratio
        earlier = searches;
        write(2'd1, 8'd10);
        read(2'd3, value);
        check("bad write flagged", value[4]);
        read(2'd1, value);
        check("bad write refused", value == 8'd16 && !div_ext);
        repeat (300) @(posedge ref_clk);
        check("bad write starts no search", searches == earlier && lock);
        write(2'd3, 8'h10);
        read(2'd3, value);
        check("bad write cleared", !value[4]);

        // 16 to 11 while locked: 550 MHz, band 4 counts closer
        earlier = searches;
        write(2'd1, 8'd11);
        check("divide ratio 11", div_ext && div_p == 3'd3);
        repeat (5) @(posedge ref_clk);
        wait_lock(20000, locked);
        check("div write searches", searches == earlier + 1);
        check("div write locks in band 4", locked && band == 4'd4);

        // standby clears lock, a write in standby is kept and searched on wake
        standby = 1'b1;
        repeat (5) @(posedge ref_clk);
        check("standby clears lock", !lock && !bias_en && !cp_en && !ring_en && !ref_en
                                     && div_rst && !preset);
        write(2'd1, 8'd16);
        check("write in standby taken", !div_ext && div_p == 3'd0);
        repeat (20) @(posedge ref_clk);
        earlier = searches;
        standby = 1'b0;
        wait_lock(20000, locked);
        check("standby write searched on wake", searches == earlier + 1 && locked && band == 4'd8);

        // wake into lock in the kept band
        standby = 1'b1;
        repeat (50) @(posedge ref_clk);
        earlier = searches;
        standby = 1'b0;
        start = $realtime;
        wait_lock(4000, locked);
        check("wake locks", locked && searches == earlier);
        $display("relock %0.2f us", ($realtime - start) / 1000.0);

        // three cycles out of the window keep lock, five drop it and set lol
        upset = 1'b1;
        repeat (3) @(posedge ref_clk);
        upset = 1'b0;
        repeat (6) @(posedge ref_clk);
        check("three cycles out keep lock", lock);
        upset = 1'b1;
        repeat (5) @(posedge ref_clk);
        upset = 1'b0;
        repeat (4) @(posedge ref_clk);
        check("upset drops lock", !lock);
        read(2'd3, value);
        check("lol set", value[1]);
        wait_lock(4000, locked);
        check("relock without search", locked && searches == earlier);
        write(2'd3, 8'h02);
        read(2'd3, value);
        check("lol cleared", !value[1]);

        // lock low for 4 us with the loop closed starts a search
        upset = 1'b1;
        repeat (195) @(posedge ref_clk);
        check("no search earlier 4 us", searches == earlier);
        repeat (30) @(posedge ref_clk);
        check("search after 4 us", searches == earlier + 1);
        upset = 1'b0;
        wait_lock(20000, locked);
        check("relock after loss", locked && band == 4'd8);

        // no band reaches 800 MHz: band 15 kept, cal_fail once, searches stop
        scale = 0.5;
        earlier = searches;
        write(2'd0, 8'h01);
        repeat (20) @(posedge ref_clk);
        wait_lock(12000, locked);
        read(2'd3, value);
        check("no band: cal_fail", !locked && value[3] && !value[2] && band == 4'd15);
        check("no band: one search", searches == earlier + 1);
        repeat (1500) @(posedge ref_clk);
        read(2'd3, value);
        check("no band: searches stopped", searches == earlier + 1 && value[3] && cp_en);

        // a wake allows searches again
        standby = 1'b1;
        repeat (10) @(posedge ref_clk);
        standby = 1'b0;
        repeat (1000) @(posedge ref_clk);
        read(2'd3, value);
        check("no band: wake searches once more", searches == earlier + 2 && value[3]);

        // band 15 still slow at the preset but within reach: closed there and locked
        scale = 0.62;
        earlier = searches;
        write(2'd0, 8'h01);
        repeat (20) @(posedge ref_clk);
        wait_lock(20000, locked);
        read(2'd3, value);
        check("band 15 still slow locks", locked && band == 4'd15 && value[2] && !value[3]);

        // band 0 still fast at N = 11
        scale = 2.0;
        write(2'd1, 8'd11);
        repeat (20) @(posedge ref_clk);
        wait_lock(20000, locked);
        read(2'd3, value);
        check("band 0 still fast locks", locked && band == 4'd0 && value[2] && !value[3]);

        // manual band: no search on cal_start or a div write, the loop closes in the band
        scale = 1.0;
        write(2'd0, 8'h02);
        write(2'd2, 8'd4);
        earlier = searches;
        write(2'd0, 8'h03);
        write(2'd1, 8'd16);
        repeat (400) @(posedge ref_clk);
        check("manual band: no search", searches == earlier && band == 4'd4 && !lock);
        write(2'd2, 8'd9);
        wait_lock(4000, locked);
        check("manual band locks", locked && band == 4'd9 && searches == earlier);
        write(2'd0, 8'h00);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
