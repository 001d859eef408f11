// tt, written by model/params.py from block runs at tt (1.8 V)

// read path (ns)
localparam real T_CLKD_RISE = 0.5812;
localparam real T_CLKD_FALL = 0.6263;
localparam real T_RWL_RISE = 0.57;
localparam real T_RWL_FALL = 0.554;
localparam real T_WWL_RISE = 0.5206;
localparam real T_WWL_FALL = 0.559;
localparam real T_SENSE_ENABLE = 0.4751;
localparam real T_SENSE = 0.6887;
localparam real T_OUTPUT = 0.1474;
localparam real T_BITLINE = 0.2176;
localparam real T_PRECHARGE = 1.03;
localparam real T_ACTIVE_RISE = 0.05508;
localparam real T_ACTIVE_FALL = 0.7719;
localparam real T_WRITE = 0.3251;

// wake (ns)
localparam real T_WAKE_DONE = 2.191;
localparam real T_WAKE_RELEASE = 0.135;
localparam real T_FOOTER_ON = 0.2384;
localparam real T_DISCHARGE = 0.2656;

// sleep (nA, V)
localparam real I_COLUMNS = 3.29883;
localparam real I_DECODER = 0.23416;
localparam real I_TIMER = 0.144039;
localparam real I_FOOTER = 0.00571088;
localparam real I_LOGIC = 1.00086;
localparam real V_VVSS_SLEEP = 0.2632;
