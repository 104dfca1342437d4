"""The kit's rule values the drawing uses, each with its rule name from the
kit's DRC decks (section and rule as the deck reports them), and the layers.

All values are integer nanometres (nm^2 for areas): the layout's dbu is 1 nm,
so sizes stay exactly on the 5 nm grid.
"""
DBU_UM = 0.001
GRID_NM = 5

L = dict(activ=(1, 0), gatpoly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0),
         metal1=(8, 0), via1=(19, 0), metal2=(10, 0), via2=(29, 0), metal3=(30, 0),
         via3=(49, 0), metal4=(50, 0), via4=(66, 0), metal5=(67, 0),
         topvia1=(125, 0), topmetal1=(126, 0), mim=(36, 0))
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
PIN_DT = 2    # pin shapes: only DRC looks at them
TEXT_DT = 25  # net names for LVS

CNT = 160           # Cnt.a: Cont width
CNT_ACT_ENC = 70    # Cnt.c: Activ enclosure of Cont
CNT_POLY_ENC = 70   # Cnt.d: GatPoly enclosure of Cont
POLY_SP = 180       # Gat.b: GatPoly space
ACT_SP = 210        # Act.b: Activ space
M1_W = 160          # M1.a: Metal1 width
M1_SP = 180         # M1.b: Metal1 space
M1_AREA = 90000     # M1.d: Metal1 area
MN_W = 200          # Mn.a: Metal2..5 width
MN_SP = 210         # Mn.b: Metal2..5 space
MN_AREA = 144000    # Mn.d (M2.d): Metal2..5 area
VIA = 190           # V1.a, Vn.a: Via1..Via4 width
VIA_SP = 220        # V1.b, Vn.b: Via1..Via4 space
VIA_ENC = 10        # V1.c: Metal1 side enclosure of Via1 (Vn.c on Metal2..5: 5, we use 10 everywhere)
VIA_END = 50        # V1.c1, M2.c1: endcap enclosure, all metals
TV1 = 420           # TV1.a: TopVia1 width
TV1_M5_ENC = 100    # TV1.c: Metal5 enclosure of TopVia1
TV1_TM1_ENC = 420   # TV1.d: TopMetal1 enclosure of TopVia1
TM1_W = 1640        # TM1.a: TopMetal1 width
TM1_SP = 1640       # TM1.b: TopMetal1 space
MIM_M5_ENC = 600    # MIM.c: Metal5 enclosure of MIM
