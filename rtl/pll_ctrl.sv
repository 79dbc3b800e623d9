// PLL controller

`timescale 1ps / 1ps

module pll_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        early,
    input  logic        div,
    output logic        bias_en,
    output logic        osc_en,
    output logic        pfd_en,
    output logic        cp_en,
    output logic        force_up,
    output logic        force_dn,
    output logic [4:0]  band,
    output logic [9:0]  fine,
    output logic [14:0] fine_unit,
    output logic [5:0]  icp,
    output logic [2:0]  m,
    output logic [1:0]  a,
    output logic        oe,
    output logic        lock
);

    logic        ref_rst_n;
    logic        div_rst_n;

    logic        enable;
    logic        auto_recal;
    logic        manual;
    logic        force_oe;
    logic [4:0]  divn;
    logic [4:0]  divn_old;
    logic        divn_write;
    logic [3:0]  band_log2;
    logic [3:0]  trim_log2;
    logic [9:0]  band_step;
    logic [2:0]  ki_acquire;
    logic [2:0]  ki_lock_setting;
    logic [3:0]  lock_log2;
    logic [3:0]  lock_tolerance;
    logic        band_write;
    logic        fine_write;
    logic        icp_write;
    logic [9:0]  code_value;

    logic        ratio_idle;
    logic        counter_start;
    logic        counter_abort;
    logic [3:0]  counter_log2;
    logic        counter_idle;
    logic        counter_done;
    logic [15:0] counter_value;
    logic [15:0] last_count;

    logic        integral_enable;
    logic        integral_restart;
    logic [9:0]  fine_init;
    logic [2:0]  ki_start;
    logic [2:0]  ki_floor;
    logic [9:0]  fine_int;
    logic        ki_lock;
    logic        fine_sat;
    logic        decision;

    logic        pfd_enable;
    logic        oe_locked;
    logic        lol;
    logic        cal_done;
    logic        cal_fail;
    logic [3:0]  state_code;
    logic [15:0] trim_up;
    logic [15:0] trim_down;

    // Release reset in each clock domain
    pll_reset_sync ref_reset (.clk(ref_clk), .rst_n, .rst_sync_n(ref_rst_n));
    pll_reset_sync #(.FallingEdge(1'b1)) div_reset (.clk(div), .rst_n, .rst_sync_n(div_rst_n));

    pll_regs registers (
        .clk            (ref_clk),
        .rst_n          (ref_rst_n),
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .enable, .auto_recal, .manual, .force_oe,
        .divn, .divn_old, .divn_write,
        .band_log2, .trim_log2, .band_step,
        .ki_acquire,
        .ki_lock        (ki_lock_setting),
        .lock_log2, .lock_tolerance,
        .band_write, .fine_write, .icp_write, .code_value,
        .lock,
        .lol_event      (lol),
        .cal_done, .cal_fail, .fine_sat,
        .state          (state_code),
        .band,
        .fine           (fine_int),
        .icp,
        .count          (last_count),
        .trim_up, .trim_down
    );

    pll_ratio ratio (
        .clk       (ref_clk),
        .rst_n     (ref_rst_n),
        .div, .div_rst_n,
        .n         (divn),
        .m, .a,
        .idle      (ratio_idle)
    );

    pll_counter counter (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .div, .div_rst_n,
        .start       (counter_start),
        .abort       (counter_abort),
        .log2_window (counter_log2),
        .idle        (counter_idle),
        .done        (counter_done),
        .value       (counter_value),
        .count       (last_count)
    );

    pll_sequencer sequencer (
        .clk                    (ref_clk),
        .rst_n                  (ref_rst_n),
        .enable, .auto_recal, .manual,
        .divn_write, .divn, .divn_old,
        .band_log2_setting      (band_log2),
        .trim_log2_setting      (trim_log2),
        .band_step_setting      (band_step),
        .ki_acquire_setting     (ki_acquire),
        .ki_lock_setting,
        .lock_log2_setting      (lock_log2),
        .lock_tolerance_setting (lock_tolerance),
        .band_write, .icp_write, .fine_write, .code_value,
        .ratio_idle,
        .counter_idle, .counter_done, .counter_value,
        .counter_start, .counter_abort, .counter_log2,
        .fine_int, .fine_sat, .decision, .ki_lock,
        .integral_enable, .integral_restart, .fine_init, .ki_start, .ki_floor,
        .bias_en, .osc_en,
        .pfd_en                 (pfd_enable),
        .cp_en, .force_up, .force_dn,
        .band, .icp,
        .oe                     (oe_locked),
        .lock, .lol, .cal_done, .cal_fail, .state_code,
        .trim_up, .trim_down
    );

    pll_integral integral (
        .clk       (ref_clk),
        .rst_n     (ref_rst_n),
        .enable    (integral_enable),
        .early,
        .fine_init,
        .ki_start,
        .ki_floor,
        .restart   (integral_restart),
        .fine,
        .fine_unit,
        .fine_int,
        .ki_lock,
        .fine_sat,
        .decision
    );

    // Release the PFD on the falling edge of ref. Released at a rising edge, it
    // takes a div edge that led by less than a period for a lag of the rest of
    // the period and drives the ring the wrong way until it slips a cycle, while
    // the sampler drives the fine code the right way. Half a period from the
    // reference edges it reads the nearer edge.
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) pfd_en <= 1'b0;
        else            pfd_en <= pfd_enable;

    assign oe = oe_locked || force_oe;

endmodule
