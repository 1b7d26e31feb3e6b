* ------------------------------------------------------------------------------
* vco_quad.sp   quadrature divide-by-2 from two static latches
* ------------------------------------------------------------------------------
* The master follows the slave's complement while LOP is high and gives I; the
* slave follows the master while LON is high and gives Q, so Q lags I by half
* an LO period. Each latch is a pair of transmission gates into a pair of
* inverters, held by a minimum keeper while its gates are open. Every output
* is buffered, so the next stage's load stays off the loop. With ENQ low the
* header is off and every node is clamped low; the loop's n side is released
* after its p side, so the stage starts from one state. EN gates the stage
* too, because the disabled buffers hold LOP and LON both high, which would
* open both latches at once.

.subckt vco_quad lop lon en enq ip in qp qn vdd vss

* enable
xpe   vq    enqb  vdd   vdd  sg13_lv_pmos  w=30u   l=0.13u    ; header, small drop at the stage's peak current, 0.2 uA off
xie1  enqb  enq   vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u    ; NAND of EN and ENQ, drives only gates, on the plain supply
xie2  enqb  en    vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u
xie3  enqb  enq   ens   vss  sg13_lv_nmos  w=0.6u  l=0.13u
xie4  ens   en    vss   vss  sg13_lv_nmos  w=0.6u  l=0.13u
xid1  enqx  enqb  vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.5u     ; long devices delay the n-side release
xid2  enqx  enqb  vss   vss  sg13_lv_nmos  w=0.3u  l=0.5u
xid3  enqd  enqx  vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.5u
xid4  enqd  enqx  vss   vss  sg13_lv_nmos  w=0.3u  l=0.5u

* clamps, loop p side and outputs on enqb, loop n side on enqd
xcm1  li    enqb  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u    ; clamps hold unpowered nodes, so the least load on each
xcm2  lin   enqd  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u
xcm3  lq    enqb  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u
xcm4  lqn   enqd  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u
xco1  ip    enqb  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u
xco2  in    enqb  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u
xco3  qp    enqb  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u
xco4  qn    enqb  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u

* master, open while lop is high: li = not lq
xmt1n mx    lop   lq    vss  sg13_lv_nmos  w=2u    l=0.13u    ; wider gates load LOP and LON and slow their edges as much as they help
xmt1p mx    lon   lq    vdd  sg13_lv_pmos  w=3u    l=0.13u    ; wider than the nMOS, which passes the high level poorly
xmt2n mxb   lop   lqn   vss  sg13_lv_nmos  w=2u    l=0.13u
xmt2p mxb   lon   lqn   vdd  sg13_lv_pmos  w=3u    l=0.13u
xmi1p li    mx    vq    vq   sg13_lv_pmos  w=2u    l=0.13u    ; drives the next latch's gates and an output buffer
xmi1n li    mx    vss   vss  sg13_lv_nmos  w=1u    l=0.13u
xmi2p lin   mxb   vq    vq   sg13_lv_pmos  w=2u    l=0.13u
xmi2n lin   mxb   vss   vss  sg13_lv_nmos  w=1u    l=0.13u
xmk1p mx    mxb   vq    vq   sg13_lv_pmos  w=0.15u l=0.13u    ; keeper, the least the gates must overcome
xmk1n mx    mxb   vss   vss  sg13_lv_nmos  w=0.15u l=0.13u
xmk2p mxb   mx    vq    vq   sg13_lv_pmos  w=0.15u l=0.13u
xmk2n mxb   mx    vss   vss  sg13_lv_nmos  w=0.15u l=0.13u

* slave, open while lon is high: lq = li
xst1n sy    lon   lin   vss  sg13_lv_nmos  w=2u    l=0.13u
xst1p sy    lop   lin   vdd  sg13_lv_pmos  w=3u    l=0.13u
xst2n syb   lon   li    vss  sg13_lv_nmos  w=2u    l=0.13u
xst2p syb   lop   li    vdd  sg13_lv_pmos  w=3u    l=0.13u
xsi1p lq    sy    vq    vq   sg13_lv_pmos  w=2u    l=0.13u
xsi1n lq    sy    vss   vss  sg13_lv_nmos  w=1u    l=0.13u
xsi2p lqn   syb   vq    vq   sg13_lv_pmos  w=2u    l=0.13u
xsi2n lqn   syb   vss   vss  sg13_lv_nmos  w=1u    l=0.13u
xsk1p sy    syb   vq    vq   sg13_lv_pmos  w=0.15u l=0.13u
xsk1n sy    syb   vss   vss  sg13_lv_nmos  w=0.15u l=0.13u
xsk2p syb   sy    vq    vq   sg13_lv_pmos  w=0.15u l=0.13u
xsk2n syb   sy    vss   vss  sg13_lv_nmos  w=0.15u l=0.13u

* output buffers
xo1p  ip    lin   vq    vq   sg13_lv_pmos  w=1.3u  l=0.13u    ; p to n ratio sets the duty at 50%
xo1n  ip    lin   vss   vss  sg13_lv_nmos  w=0.45u l=0.13u
xo2p  in    li    vq    vq   sg13_lv_pmos  w=1.3u  l=0.13u
xo2n  in    li    vss   vss  sg13_lv_nmos  w=0.45u l=0.13u
xo3p  qp    lqn   vq    vq   sg13_lv_pmos  w=1.3u  l=0.13u
xo3n  qp    lqn   vss   vss  sg13_lv_nmos  w=0.45u l=0.13u
xo4p  qn    lq    vq    vq   sg13_lv_pmos  w=1.3u  l=0.13u
xo4n  qn    lq    vss   vss  sg13_lv_nmos  w=0.45u l=0.13u

.ends vco_quad
