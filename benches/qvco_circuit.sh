# CIRCUIT
# Each core carries a buffer and a tap; both taps drive a divider's first stage and seq_det.
# The Q buffer's swap is tied low. The figures fold a Q lead by 180 degrees, which is what
# setting swap does, since swap only selects an identical second pair.
circuit() {
    local bias=${1:-20u}
    cat <<EOF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/benches/serializer_load.sp

* SUPPLIES
Vddq vddq 0 {vdd}
Vdd vdd 0 {vdd}
Vctrl vctrl 0 $vmid ac 1
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0

* BIAS
Iibq vddq ibq $bias
Iibbi vdd ibbi $bias
Iibbq vdd ibbq $bias
Iibti vdd ibti $bias
Iibtq vdd ibtq $bias
Iibsd vdd ibsd $bias
Iibdi vdd ibdi $bias
Iibdq vdd ibdq $bias

* OSCILLATOR
Xvco vddq 0 vctrl band3 band2 band1 band0 ip in xi qp qn xq ibq qvco
Xli ip in xi coil
Xlq qp qn xq coil

* OUTPUT BUFFERS AND SERIALIZER LOADS
Xbi vdd 0 ip in clk_i_p clk_i_n 0 ibbi cml_buf
Xbq vdd 0 qp qn clk_q_p clk_q_n 0 ibbq cml_buf
Xsi clk_i_p clk_i_n 0 serializer_load
Xsq clk_q_p clk_q_n 0 serializer_load

* TAPS, DIVIDERS AND SEQUENCE DETECTOR
* Both first stages are held at divide by two, as the dummy is in the PLL.
Xti vdd 0 ip in ti_p ti_n ibti cml_tap
Xtq vdd 0 qp qn tq_p tq_n ibtq cml_tap
Xdi vdd 0 ti_p ti_n 0 0 di_p di_n di_mod ibdi cml_div23
Xdq vdd 0 tq_p tq_n 0 0 dq_p dq_n dq_mod ibdq cml_div23
Xsd vdd 0 ti_p ti_n tq_p tq_n q_leads ibsd seq_det

* WIRE LOADS
* As the PLL's estimates: tank nodes, taps and divider outputs
Cwire_ip ip 0 5f
Cwire_in in 0 5f
Cwire_qp qp 0 5f
Cwire_qn qn 0 5f
Cwire_ti_p ti_p 0 8f
Cwire_ti_n ti_n 0 8f
Cwire_tq_p tq_p 0 8f
Cwire_tq_n tq_n 0 8f
Cwire_di_p di_p 0 5f
Cwire_di_n di_n 0 5f
Cwire_dq_p dq_p 0 5f
Cwire_dq_n dq_n 0 5f

EOF
}

# KICK
# I is kicked at 0 and Q a quarter period later to near full swing, so each run starts close to
# quadrature and its frequency is read from 3 ns on.
kick() {
    cat <<'EOF'
Iki in ip pulse(0 15m 0 10p 10p 60p 1)
Ikq qn qp pulse(0 15m 100p 10p 10p 60p 1)
EOF
}

# Sets the band sources from the band number held in ngspice variable or vector $1.
band_lines() {
    local b=$1 v=$SIGNOFF_VDD
    cat <<EOF
  let b3 = floor($b / 8)
  let b2 = floor($b / 4) - 2 * b3
  let b1 = floor($b / 2) - 4 * b3 - 2 * b2
  let b0 = $b - 8 * b3 - 4 * b2 - 2 * b1
  let v3 = b3 * $v
  let v2 = b2 * $v
  let v1 = b1 * $v
  let v0 = b0 * $v
  alter Vb3 dc = \$&v3
  alter Vb2 dc = \$&v2
  alter Vb1 dc = \$&v1
  alter Vb0 dc = \$&v0
EOF
}

