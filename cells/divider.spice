* ==========================================================================
* divider.spice  rppd reference divider from the bandgap
* ==========================================================================

* 60 equal rppd units of about 5 kohm, 4 uA from 1.2 V
* VREF is 40/60 of VBG, VPG 32/60 and VPGL 31/60
.subckt divider VBG VREF VPG VPGL VSS

* string units, w = 1u for matching, l for 5 kohm
XR1  t1    VSS   VSS rppd w=1u l=19.2u
XR2  t2    t1    VSS rppd w=1u l=19.2u
XR3  t3    t2    VSS rppd w=1u l=19.2u
XR4  t4    t3    VSS rppd w=1u l=19.2u
XR5  t5    t4    VSS rppd w=1u l=19.2u
XR6  t6    t5    VSS rppd w=1u l=19.2u
XR7  t7    t6    VSS rppd w=1u l=19.2u
XR8  t8    t7    VSS rppd w=1u l=19.2u
XR9  t9    t8    VSS rppd w=1u l=19.2u
XR10 t10   t9    VSS rppd w=1u l=19.2u
XR11 t11   t10   VSS rppd w=1u l=19.2u
XR12 t12   t11   VSS rppd w=1u l=19.2u
XR13 t13   t12   VSS rppd w=1u l=19.2u
XR14 t14   t13   VSS rppd w=1u l=19.2u
XR15 t15   t14   VSS rppd w=1u l=19.2u
XR16 t16   t15   VSS rppd w=1u l=19.2u
XR17 t17   t16   VSS rppd w=1u l=19.2u
XR18 t18   t17   VSS rppd w=1u l=19.2u
XR19 t19   t18   VSS rppd w=1u l=19.2u
XR20 t20   t19   VSS rppd w=1u l=19.2u
XR21 t21   t20   VSS rppd w=1u l=19.2u
XR22 t22   t21   VSS rppd w=1u l=19.2u
XR23 t23   t22   VSS rppd w=1u l=19.2u
XR24 t24   t23   VSS rppd w=1u l=19.2u
XR25 t25   t24   VSS rppd w=1u l=19.2u
XR26 t26   t25   VSS rppd w=1u l=19.2u
XR27 t27   t26   VSS rppd w=1u l=19.2u
XR28 t28   t27   VSS rppd w=1u l=19.2u
XR29 t29   t28   VSS rppd w=1u l=19.2u
XR30 t30   t29   VSS rppd w=1u l=19.2u
XR31 VPGL  t30   VSS rppd w=1u l=19.2u
XR32 VPG   VPGL  VSS rppd w=1u l=19.2u
XR33 t33   VPG   VSS rppd w=1u l=19.2u
XR34 t34   t33   VSS rppd w=1u l=19.2u
XR35 t35   t34   VSS rppd w=1u l=19.2u
XR36 t36   t35   VSS rppd w=1u l=19.2u
XR37 t37   t36   VSS rppd w=1u l=19.2u
XR38 t38   t37   VSS rppd w=1u l=19.2u
XR39 t39   t38   VSS rppd w=1u l=19.2u
XR40 VREF  t39   VSS rppd w=1u l=19.2u
XR41 t41   VREF  VSS rppd w=1u l=19.2u
XR42 t42   t41   VSS rppd w=1u l=19.2u
XR43 t43   t42   VSS rppd w=1u l=19.2u
XR44 t44   t43   VSS rppd w=1u l=19.2u
XR45 t45   t44   VSS rppd w=1u l=19.2u
XR46 t46   t45   VSS rppd w=1u l=19.2u
XR47 t47   t46   VSS rppd w=1u l=19.2u
XR48 t48   t47   VSS rppd w=1u l=19.2u
XR49 t49   t48   VSS rppd w=1u l=19.2u
XR50 t50   t49   VSS rppd w=1u l=19.2u
XR51 t51   t50   VSS rppd w=1u l=19.2u
XR52 t52   t51   VSS rppd w=1u l=19.2u
XR53 t53   t52   VSS rppd w=1u l=19.2u
XR54 t54   t53   VSS rppd w=1u l=19.2u
XR55 t55   t54   VSS rppd w=1u l=19.2u
XR56 t56   t55   VSS rppd w=1u l=19.2u
XR57 t57   t56   VSS rppd w=1u l=19.2u
XR58 t58   t57   VSS rppd w=1u l=19.2u
XR59 t59   t58   VSS rppd w=1u l=19.2u
XR60 VBG   t59   VSS rppd w=1u l=19.2u

* end dummies, shorted
XRD1 VSS VSS VSS rppd w=1u l=19.2u
XRD2 VBG VBG VSS rppd w=1u l=19.2u

* VREF filter, 67 kohm Thevenin with 3.7 pF is 640 kHz
XC1 VREF VSS cap_cmim w=50u l=50u

.ends divider
