* ----------------------------------------------------------------------------
* pulses.inc : five differential input pulses, one a bank phase
* ----------------------------------------------------------------------------
* Each pulse runs from mid-period to 3 ns past the closing sampling edge, so
* the handover is crossed with current flowing.
.param t1 = {tedge + 18*ts + 10n}
.param t2 = {tedge + 25*ts + 10n}
.param t3 = {tedge + 32*ts + 10n}
.param t4 = {tedge + 39*ts + 10n}
.param t5 = {tedge + 46*ts + 10n}
.param w = 13n
.param e = 200p
vinp inp_s 0 pwl(0 {vicm}
+ {t1} {vicm} {t1+e} {vicm+vid/2} {t1+w} {vicm+vid/2} {t1+w+e} {vicm}
+ {t2} {vicm} {t2+e} {vicm+vid/2} {t2+w} {vicm+vid/2} {t2+w+e} {vicm}
+ {t3} {vicm} {t3+e} {vicm+vid/2} {t3+w} {vicm+vid/2} {t3+w+e} {vicm}
+ {t4} {vicm} {t4+e} {vicm+vid/2} {t4+w} {vicm+vid/2} {t4+w+e} {vicm}
+ {t5} {vicm} {t5+e} {vicm+vid/2} {t5+w} {vicm+vid/2} {t5+w+e} {vicm})
vinn inn_s 0 pwl(0 {vicm}
+ {t1} {vicm} {t1+e} {vicm-vid/2} {t1+w} {vicm-vid/2} {t1+w+e} {vicm}
+ {t2} {vicm} {t2+e} {vicm-vid/2} {t2+w} {vicm-vid/2} {t2+w+e} {vicm}
+ {t3} {vicm} {t3+e} {vicm-vid/2} {t3+w} {vicm-vid/2} {t3+w+e} {vicm}
+ {t4} {vicm} {t4+e} {vicm-vid/2} {t4+w} {vicm-vid/2} {t4+w+e} {vicm}
+ {t5} {vicm} {t5+e} {vicm-vid/2} {t5+w} {vicm-vid/2} {t5+w+e} {vicm})
rinp  inp_s inp 500
rinn  inn_s inn 500

