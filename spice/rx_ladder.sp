* ------------------------------------------------------------------------
* rx_ladder.sp: threshold ladder, 35% to 65% of supply
* ------------------------------------------------------------------------

.subckt rx_ladder vdd vss taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50

* end resistors
Rbottom  vss     taps0   {1400*rspread}   $ 35% of supply below taps0
Rtop     taps16  vdd     {1400*rspread}   $ 35% of supply above taps16

* coarse segments
Rseg0   taps0   taps1   {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg1   taps1   taps2   {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg2   taps2   taps3   {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg3   taps3   taps4   {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg4   taps4   taps5   {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg5   taps5   taps6   {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg6   taps6   taps7   {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg7   taps7   taps8   {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg8   taps8   taps9   {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg9   taps9   taps10  {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg10  taps10  taps11  {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg11  taps11  taps12  {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg12  taps12  taps13  {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg13  taps13  taps14  {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg14  taps14  taps15  {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load
Rseg15  taps15  taps16  {75*rspread}     $ 75 ohm keeps six fine strings under 0.1% load

* mid tap and decoupling
Rstrap   taps8   v50     {1*rspread}      $ metal strap, no DC current flows in it
Cv50     v50     vss     {1p*cspread}     $ absorbs slicer kickback, 1 ns with the 1 kohm ladder

.ends rx_ladder
