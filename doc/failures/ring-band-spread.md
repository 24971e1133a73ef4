# Corner spread of the loaded ring

With lvt inverters and an untuned rvt share in every header and footer, band 0 ran 1.59 times faster at ff than at tt, against 1.22 times at band 15, because on the heavy bank load the current is set by the header and footer and the rvt share moves most with the corner. The bank then needed steps of 8.8 % at ss to place band 0 at ff and band 15 at ss. The untuned share was removed, so the ring current follows the converter alone, and the inverters became slvt, which brought the tuning within 15 to 19 % at every corner and the steps at ss to 6.6 to 7.3 %.
