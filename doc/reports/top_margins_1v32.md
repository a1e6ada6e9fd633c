# Margins of bgr_top

Written by gangmargin margins at 78ec4ae from the netlist `build/netlist/bgr_top.spice` and the topology `design/bgr_top.topology.tcl`, 271 ngspice runs, 6 at a time, 131.7 s of wall time.
The margin of a MOS device is |vds| - vdss, from PSP's operating-point outputs.

Worst margin: 67.87 mV, xdist.MR (xdist.xmr) at ff_bcs_wcs_3v0_125, with |vds| 0.2264 V and vdss 0.1585 V.

## Least margin of each device

| Device | Role | Least margin (mV) | Corner | \|vds\| (V) | vdss (V) | Exempt |
|---|---|---|---|---|---|---|
| xcore.M1 | mirror | 265.0 | ff_bcs_wcs_3v0_m40 | 0.4932 | 0.2282 | no |
| xcore.M2 | mirror | 265.0 | ff_bcs_wcs_3v0_m40 | 0.4932 | 0.2282 | no |
| xcore.M3 | mirror | 264.9 | ff_bcs_wcs_3v0_m40 | 0.4932 | 0.2282 | no |
| xcore.M12 | mirror | 1857.6 | ss_wcs_bcs_3v0_125 | 2.2949 | 0.4373 | no |
| xcore.M1C | cascode | 707.5 | ss_wcs_bcs_3v0_125 | 0.9676 | 0.2601 | no |
| xcore.M2C | cascode | 707.7 | ss_wcs_bcs_3v0_125 | 0.9677 | 0.2601 | no |
| xcore.M3C | cascode | 540.8 | ss_wcs_bcs_3v0_125 | 0.8009 | 0.2601 | no |
| xcore.M14 | bias | 975.9 | ff_bcs_wcs_3v0_m40 | 1.5030 | 0.5272 | no |
| xcore.M15 | bias | 475.8 | ss_wcs_bcs_3v0_125 | 0.6945 | 0.2187 | no |
| xcore.M7 | load | 583.4 | ff_bcs_wcs_3v0_125 | 0.8835 | 0.3000 | no |
| xcore.M8 | load | 761.1 | ff_wcs_wcs_3v6_125 | 1.0613 | 0.3002 | no |
| xcore.M6 | input | 1419.1 | fs_wcs_bcs_3v0_125 | 1.5903 | 0.1713 | no |
| xcore.M5 | input | 1217.0 | fs_wcs_bcs_3v0_125 | 1.3883 | 0.1713 | no |
| xcore.M4 | tail | 105.7 | ss_bcs_bcs_3v0_125 | 0.3242 | 0.2185 | no |
| xcore.M13 | tail | 380.6 | ff_bcs_wcs_3v0_125 | 0.5848 | 0.2041 | no |
| xcore.M11 | switch | 2161.1 | ff_bcs_wcs_3v0_125 | 2.9957 | 0.8345 | switch |
| xcore.M10 | switch | -512.0 | ff_wcs_bcs_3v0_125 | 0.0039 | 0.5159 | switch |
| xcore.M9 | switch | 1617.8 | ss_wcs_bcs_3v0_125 | 1.7520 | 0.1342 | switch |
| xdist.ML1 | load | 628.2 | ff_bcs_wcs_3v0_125 | 0.9756 | 0.3474 | no |
| xdist.ML2 | load | 367.6 | ss_wcs_bcs_3v0_125 | 0.7554 | 0.3878 | no |
| xdist.MI1 | input | 1218.9 | fs_wcs_bcs_3v0_125 | 1.4287 | 0.2098 | no |
| xdist.MI2 | input | 1407.8 | ff_bcs_wcs_3v6_125 | 1.6058 | 0.1980 | no |
| xdist.MT | tail | 171.8 | ss_bcs_bcs_3v0_m40 | 0.2847 | 0.1129 | no |
| xdist.MPD | mirror | 626.3 | ff_bcs_wcs_3v0_125 | 0.9716 | 0.3452 | no |
| xdist.MF | bias | 430.8 | ss_wcs_bcs_3v0_125 | 0.6488 | 0.2180 | no |
| xdist.MPR | mirror | 1991.1 | ss_wcs_bcs_3v0_m40 | 2.2736 | 0.2825 | no |
| xdist.MPB | mirror | 1725.8 | ss_wcs_bcs_3v0_125 | 2.1115 | 0.3857 | no |
| xdist.MRC | cascode | 78.1 | ff_wcs_bcs_3v6_125 | 0.2290 | 0.1509 | no |
| xdist.MR | mirror | 67.9 | ff_bcs_wcs_3v0_125 | 0.2264 | 0.1585 | no |
| xdist.MCB | bias | 454.7 | ff_bcs_wcs_3v0_125 | 0.7411 | 0.2864 | no |
| xdist.MSP | switch | -317.7 | ss_bcs_bcs_3v0_125 | 0.0634 | 0.3811 | switch |
| xdist.MSN | switch | 2326.6 | ff_wcs_wcs_3v0_125 | 2.8872 | 0.5606 | switch |
| xdist.MSK | switch | 2195.0 | ss_wcs_bcs_3v0_m40 | 2.2736 | 0.0786 | switch |
| xdist.MOC0 | cascode | 397.0 | ss_wcs_bcs_3v6_125 | 0.5488 | 0.1518 | no |
| xdist.MO0 | mirror | 69.6 | ff_bcs_wcs_3v0_125 | 0.2281 | 0.1585 | no |
| xdist.MOC1 | cascode | 397.0 | ss_wcs_bcs_3v6_125 | 0.5488 | 0.1518 | no |
| xdist.MO1 | mirror | 69.6 | ff_bcs_wcs_3v0_125 | 0.2281 | 0.1585 | no |
| xdist.MOC2 | cascode | 397.0 | ss_wcs_bcs_3v6_125 | 0.5488 | 0.1518 | no |
| xdist.MO2 | mirror | 69.6 | ff_bcs_wcs_3v0_125 | 0.2281 | 0.1585 | no |
| xdist.MOC3 | cascode | 397.0 | ss_wcs_bcs_3v6_125 | 0.5488 | 0.1518 | no |
| xdist.MO3 | mirror | 69.6 | ff_bcs_wcs_3v0_125 | 0.2281 | 0.1585 | no |
| xdist.MOC4 | cascode | 397.0 | ss_wcs_bcs_3v6_125 | 0.5488 | 0.1518 | no |
| xdist.MO4 | mirror | 69.6 | ff_bcs_wcs_3v0_125 | 0.2281 | 0.1585 | no |
| xdist.MOC5 | cascode | 397.0 | ss_wcs_bcs_3v6_125 | 0.5488 | 0.1518 | no |
| xdist.MO5 | mirror | 69.6 | ff_bcs_wcs_3v0_125 | 0.2281 | 0.1585 | no |
| xdist.MOC6 | cascode | 397.0 | ss_wcs_bcs_3v6_125 | 0.5488 | 0.1518 | no |
| xdist.MO6 | mirror | 69.6 | ff_bcs_wcs_3v0_125 | 0.2281 | 0.1585 | no |
| xdist.MOC7 | cascode | 397.0 | ss_wcs_bcs_3v6_125 | 0.5488 | 0.1518 | no |
| xdist.MO7 | mirror | 69.6 | ff_bcs_wcs_3v0_125 | 0.2281 | 0.1585 | no |

## Least margin at each corner

| Corner | Least margin (mV) | Device | VREF (V) | xdist.VS (V) | Supply current (uA) |
|---|---|---|---|---|---|
| tt_typ_typ_3v0_m40 | 81.3 | xdist.MR | 1.1833 | 1.1824 | 39.43 |
| tt_typ_typ_3v0_27 | 78.1 | xdist.MR | 1.1848 | 1.1841 | 45.40 |
| tt_typ_typ_3v0_125 | 79.1 | xdist.MR | 1.1831 | 1.1825 | 53.92 |
| tt_typ_typ_3v6_m40 | 81.4 | xdist.MR | 1.1833 | 1.1838 | 40.50 |
| tt_typ_typ_3v6_27 | 78.2 | xdist.MR | 1.1848 | 1.1854 | 46.25 |
| tt_typ_typ_3v6_125 | 79.3 | xdist.MR | 1.1831 | 1.1839 | 54.57 |
| tt_typ_bcs_3v0_m40 | 87.0 | xdist.MR | 1.1856 | 1.1847 | 43.58 |
| tt_typ_bcs_3v0_27 | 84.6 | xdist.MR | 1.1879 | 1.1870 | 50.23 |
| tt_typ_bcs_3v0_125 | 86.9 | xdist.MR | 1.1871 | 1.1864 | 59.71 |
| tt_typ_bcs_3v6_m40 | 87.1 | xdist.MR | 1.1856 | 1.1860 | 44.66 |
| tt_typ_bcs_3v6_27 | 84.7 | xdist.MR | 1.1879 | 1.1884 | 51.09 |
| tt_typ_bcs_3v6_125 | 87.1 | xdist.MR | 1.1871 | 1.1879 | 60.37 |
| tt_typ_wcs_3v0_m40 | 76.3 | xdist.MR | 1.1812 | 1.1804 | 36.01 |
| tt_typ_wcs_3v0_27 | 72.5 | xdist.MR | 1.1821 | 1.1814 | 41.42 |
| tt_typ_wcs_3v0_125 | 72.4 | xdist.MR | 1.1794 | 1.1790 | 49.16 |
| tt_typ_wcs_3v6_m40 | 76.4 | xdist.MR | 1.1812 | 1.1817 | 37.07 |
| tt_typ_wcs_3v6_27 | 72.6 | xdist.MR | 1.1821 | 1.1827 | 42.27 |
| tt_typ_wcs_3v6_125 | 72.5 | xdist.MR | 1.1794 | 1.1803 | 49.80 |
| tt_bcs_typ_3v0_m40 | 81.0 | xdist.MR | 1.1778 | 1.1770 | 39.35 |
| tt_bcs_typ_3v0_27 | 77.7 | xdist.MR | 1.1776 | 1.1769 | 45.29 |
| tt_bcs_typ_3v0_125 | 78.5 | xdist.MR | 1.1731 | 1.1726 | 53.77 |
| tt_bcs_typ_3v6_m40 | 81.1 | xdist.MR | 1.1778 | 1.1784 | 40.42 |
| tt_bcs_typ_3v6_27 | 77.8 | xdist.MR | 1.1776 | 1.1782 | 46.14 |
| tt_bcs_typ_3v6_125 | 78.7 | xdist.MR | 1.1731 | 1.1739 | 54.42 |
| tt_bcs_bcs_3v0_m40 | 86.7 | xdist.MR | 1.1801 | 1.1792 | 43.49 |
| tt_bcs_bcs_3v0_27 | 84.2 | xdist.MR | 1.1806 | 1.1798 | 50.11 |
| tt_bcs_bcs_3v0_125 | 86.3 | xdist.MR | 1.1771 | 1.1765 | 59.55 |
| tt_bcs_bcs_3v6_m40 | 86.8 | xdist.MR | 1.1801 | 1.1806 | 44.57 |
| tt_bcs_bcs_3v6_27 | 84.3 | xdist.MR | 1.1806 | 1.1812 | 50.97 |
| tt_bcs_bcs_3v6_125 | 86.4 | xdist.MR | 1.1771 | 1.1779 | 60.21 |
| tt_bcs_wcs_3v0_m40 | 76.0 | xdist.MR | 1.1757 | 1.1750 | 35.93 |
| tt_bcs_wcs_3v0_27 | 72.1 | xdist.MR | 1.1749 | 1.1742 | 41.33 |
| tt_bcs_wcs_3v0_125 | 71.8 | xdist.MR | 1.1694 | 1.1690 | 49.03 |
| tt_bcs_wcs_3v6_m40 | 76.1 | xdist.MR | 1.1757 | 1.1763 | 37.00 |
| tt_bcs_wcs_3v6_27 | 72.2 | xdist.MR | 1.1748 | 1.1755 | 42.17 |
| tt_bcs_wcs_3v6_125 | 71.9 | xdist.MR | 1.1694 | 1.1703 | 49.67 |
| tt_wcs_typ_3v0_m40 | 81.6 | xdist.MR | 1.1904 | 1.1896 | 39.53 |
| tt_wcs_typ_3v0_27 | 78.6 | xdist.MR | 1.1944 | 1.1936 | 45.54 |
| tt_wcs_typ_3v0_125 | 79.9 | xdist.MR | 1.1963 | 1.1957 | 54.11 |
| tt_wcs_typ_3v6_m40 | 81.7 | xdist.MR | 1.1904 | 1.1909 | 40.60 |
| tt_wcs_typ_3v6_27 | 78.7 | xdist.MR | 1.1943 | 1.1949 | 46.38 |
| tt_wcs_typ_3v6_125 | 80.1 | xdist.MR | 1.1963 | 1.1971 | 54.75 |
| tt_wcs_bcs_3v0_m40 | 87.3 | xdist.MR | 1.1928 | 1.1918 | 43.70 |
| tt_wcs_bcs_3v0_27 | 85.1 | xdist.MR | 1.1974 | 1.1965 | 50.39 |
| tt_wcs_bcs_3v0_125 | 87.8 | xdist.MR | 1.2003 | 1.1996 | 59.92 |
| tt_wcs_bcs_3v6_m40 | 87.4 | xdist.MR | 1.1927 | 1.1932 | 44.77 |
| tt_wcs_bcs_3v6_27 | 85.2 | xdist.MR | 1.1974 | 1.1979 | 51.24 |
| tt_wcs_bcs_3v6_125 | 87.9 | xdist.MR | 1.2004 | 1.2011 | 60.58 |
| tt_wcs_wcs_3v0_m40 | 76.6 | xdist.MR | 1.1883 | 1.1875 | 36.10 |
| tt_wcs_wcs_3v0_27 | 72.9 | xdist.MR | 1.1916 | 1.1909 | 41.55 |
| tt_wcs_wcs_3v0_125 | 73.2 | xdist.MR | 1.1926 | 1.1921 | 49.34 |
| tt_wcs_wcs_3v6_m40 | 76.7 | xdist.MR | 1.1883 | 1.1889 | 37.16 |
| tt_wcs_wcs_3v6_27 | 73.0 | xdist.MR | 1.1916 | 1.1922 | 42.39 |
| tt_wcs_wcs_3v6_125 | 73.3 | xdist.MR | 1.1926 | 1.1935 | 49.97 |
| ss_typ_typ_3v0_m40 | 84.6 | xdist.MR | 1.1833 | 1.1821 | 39.23 |
| ss_typ_typ_3v0_27 | 81.6 | xdist.MR | 1.1848 | 1.1838 | 45.23 |
| ss_typ_typ_3v0_125 | 83.1 | xdist.MR | 1.1830 | 1.1822 | 53.77 |
| ss_typ_typ_3v6_m40 | 84.7 | xdist.MR | 1.1833 | 1.1835 | 40.23 |
| ss_typ_typ_3v6_27 | 81.7 | xdist.MR | 1.1848 | 1.1852 | 46.02 |
| ss_typ_typ_3v6_125 | 83.2 | xdist.MR | 1.1830 | 1.1836 | 54.38 |
| ss_typ_bcs_3v0_m40 | 90.5 | xdist.MR | 1.1856 | 1.1844 | 43.38 |
| ss_typ_bcs_3v0_27 | 88.3 | xdist.MR | 1.1878 | 1.1867 | 50.05 |
| ss_typ_bcs_3v0_125 | 91.1 | xdist.MR | 1.1870 | 1.1861 | 59.56 |
| ss_typ_bcs_3v6_m40 | 90.6 | xdist.MR | 1.1856 | 1.1858 | 44.38 |
| ss_typ_bcs_3v6_27 | 88.4 | xdist.MR | 1.1878 | 1.1881 | 50.86 |
| ss_typ_bcs_3v6_125 | 91.2 | xdist.MR | 1.1871 | 1.1876 | 60.18 |
| ss_typ_wcs_3v0_m40 | 79.5 | xdist.MR | 1.1812 | 1.1801 | 35.81 |
| ss_typ_wcs_3v0_27 | 75.9 | xdist.MR | 1.1821 | 1.1811 | 41.26 |
| ss_typ_wcs_3v0_125 | 76.1 | xdist.MR | 1.1794 | 1.1787 | 49.02 |
| ss_typ_wcs_3v6_m40 | 79.6 | xdist.MR | 1.1812 | 1.1815 | 36.81 |
| ss_typ_wcs_3v6_27 | 76.0 | xdist.MR | 1.1821 | 1.1825 | 42.05 |
| ss_typ_wcs_3v6_125 | 76.3 | xdist.MR | 1.1794 | 1.1800 | 49.62 |
| ss_bcs_typ_3v0_m40 | 84.4 | xdist.MR | 1.1778 | 1.1767 | 39.15 |
| ss_bcs_typ_3v0_27 | 81.2 | xdist.MR | 1.1776 | 1.1766 | 45.12 |
| ss_bcs_typ_3v0_125 | 82.4 | xdist.MR | 1.1730 | 1.1723 | 53.63 |
| ss_bcs_typ_3v6_m40 | 84.5 | xdist.MR | 1.1778 | 1.1781 | 40.15 |
| ss_bcs_typ_3v6_27 | 81.4 | xdist.MR | 1.1776 | 1.1779 | 45.92 |
| ss_bcs_typ_3v6_125 | 82.6 | xdist.MR | 1.1730 | 1.1737 | 54.24 |
| ss_bcs_bcs_3v0_m40 | 90.2 | xdist.MR | 1.1801 | 1.1789 | 43.29 |
| ss_bcs_bcs_3v0_27 | 87.9 | xdist.MR | 1.1806 | 1.1795 | 49.94 |
| ss_bcs_bcs_3v0_125 | 90.4 | xdist.MR | 1.1770 | 1.1761 | 59.40 |
| ss_bcs_bcs_3v6_m40 | 90.3 | xdist.MR | 1.1801 | 1.1803 | 44.30 |
| ss_bcs_bcs_3v6_27 | 88.0 | xdist.MR | 1.1806 | 1.1809 | 50.74 |
| ss_bcs_bcs_3v6_125 | 90.5 | xdist.MR | 1.1771 | 1.1776 | 60.02 |
| ss_bcs_wcs_3v0_m40 | 79.3 | xdist.MR | 1.1757 | 1.1747 | 35.74 |
| ss_bcs_wcs_3v0_27 | 75.5 | xdist.MR | 1.1748 | 1.1739 | 41.16 |
| ss_bcs_wcs_3v0_125 | 75.6 | xdist.MR | 1.1694 | 1.1687 | 48.89 |
| ss_bcs_wcs_3v6_m40 | 79.4 | xdist.MR | 1.1757 | 1.1760 | 36.74 |
| ss_bcs_wcs_3v6_27 | 75.6 | xdist.MR | 1.1748 | 1.1753 | 41.95 |
| ss_bcs_wcs_3v6_125 | 75.7 | xdist.MR | 1.1694 | 1.1701 | 49.49 |
| ss_wcs_typ_3v0_m40 | 85.0 | xdist.MR | 1.1904 | 1.1893 | 39.33 |
| ss_wcs_typ_3v0_27 | 82.1 | xdist.MR | 1.1943 | 1.1933 | 45.37 |
| ss_wcs_typ_3v0_125 | 83.9 | xdist.MR | 1.1962 | 1.1954 | 53.97 |
| ss_wcs_typ_3v6_m40 | 85.1 | xdist.MR | 1.1904 | 1.1907 | 40.33 |
| ss_wcs_typ_3v6_27 | 82.2 | xdist.MR | 1.1943 | 1.1947 | 46.16 |
| ss_wcs_typ_3v6_125 | 84.0 | xdist.MR | 1.1963 | 1.1968 | 54.57 |
| ss_wcs_bcs_3v0_m40 | 90.9 | xdist.MR | 1.1927 | 1.1915 | 43.49 |
| ss_wcs_bcs_3v0_27 | 88.8 | xdist.MR | 1.1973 | 1.1962 | 50.21 |
| ss_wcs_bcs_3v0_125 | 91.9 | xdist.MR | 1.2003 | 1.1993 | 59.77 |
| ss_wcs_bcs_3v6_m40 | 91.0 | xdist.MR | 1.1927 | 1.1929 | 44.49 |
| ss_wcs_bcs_3v6_27 | 88.9 | xdist.MR | 1.1974 | 1.1976 | 51.01 |
| ss_wcs_bcs_3v6_125 | 92.1 | xdist.MR | 1.2003 | 1.2008 | 60.39 |
| ss_wcs_wcs_3v0_m40 | 79.8 | xdist.MR | 1.1883 | 1.1872 | 35.91 |
| ss_wcs_wcs_3v0_27 | 76.3 | xdist.MR | 1.1916 | 1.1906 | 41.39 |
| ss_wcs_wcs_3v0_125 | 76.9 | xdist.MR | 1.1926 | 1.1918 | 49.20 |
| ss_wcs_wcs_3v6_m40 | 79.9 | xdist.MR | 1.1883 | 1.1886 | 36.90 |
| ss_wcs_wcs_3v6_27 | 76.4 | xdist.MR | 1.1916 | 1.1920 | 42.17 |
| ss_wcs_wcs_3v6_125 | 77.0 | xdist.MR | 1.1926 | 1.1932 | 49.79 |
| ff_typ_typ_3v0_m40 | 77.8 | xdist.MR | 1.1833 | 1.1827 | 39.64 |
| ff_typ_typ_3v0_27 | 74.4 | xdist.MR | 1.1849 | 1.1844 | 45.58 |
| ff_typ_typ_3v0_125 | 75.0 | xdist.MR | 1.1831 | 1.1828 | 54.08 |
| ff_typ_typ_3v6_m40 | 77.8 | xdist.MR | 1.1833 | 1.1841 | 40.78 |
| ff_typ_typ_3v6_27 | 74.5 | xdist.MR | 1.1848 | 1.1857 | 46.49 |
| ff_typ_typ_3v6_125 | 75.1 | xdist.MR | 1.1831 | 1.1842 | 54.76 |
| ff_typ_bcs_3v0_m40 | 83.3 | xdist.MR | 1.1856 | 1.1850 | 43.80 |
| ff_typ_bcs_3v0_27 | 80.7 | xdist.MR | 1.1879 | 1.1873 | 50.42 |
| ff_typ_bcs_3v0_125 | 78.5 | xdist.MRC | 1.1871 | 1.1868 | 59.87 |
| ff_typ_bcs_3v6_m40 | 83.4 | xdist.MR | 1.1856 | 1.1863 | 44.95 |
| ff_typ_bcs_3v6_27 | 80.8 | xdist.MR | 1.1879 | 1.1887 | 51.33 |
| ff_typ_bcs_3v6_125 | 78.5 | xdist.MRC | 1.1872 | 1.1882 | 60.57 |
| ff_typ_wcs_3v0_m40 | 72.9 | xdist.MR | 1.1812 | 1.1807 | 36.22 |
| ff_typ_wcs_3v0_27 | 68.9 | xdist.MR | 1.1821 | 1.1817 | 41.61 |
| ff_typ_wcs_3v0_125 | 68.4 | xdist.MR | 1.1794 | 1.1793 | 49.31 |
| ff_typ_wcs_3v6_m40 | 73.0 | xdist.MR | 1.1812 | 1.1820 | 37.35 |
| ff_typ_wcs_3v6_27 | 69.0 | xdist.MR | 1.1821 | 1.1830 | 42.50 |
| ff_typ_wcs_3v6_125 | 68.5 | xdist.MR | 1.1794 | 1.1806 | 49.99 |
| ff_bcs_typ_3v0_m40 | 77.5 | xdist.MR | 1.1779 | 1.1773 | 39.56 |
| ff_bcs_typ_3v0_27 | 74.0 | xdist.MR | 1.1776 | 1.1772 | 45.48 |
| ff_bcs_typ_3v0_125 | 74.4 | xdist.MR | 1.1731 | 1.1729 | 53.93 |
| ff_bcs_typ_3v6_m40 | 77.6 | xdist.MR | 1.1778 | 1.1786 | 40.71 |
| ff_bcs_typ_3v6_27 | 74.1 | xdist.MR | 1.1776 | 1.1785 | 46.38 |
| ff_bcs_typ_3v6_125 | 74.5 | xdist.MR | 1.1731 | 1.1742 | 54.62 |
| ff_bcs_bcs_3v0_m40 | 83.1 | xdist.MR | 1.1802 | 1.1795 | 43.71 |
| ff_bcs_bcs_3v0_27 | 80.3 | xdist.MR | 1.1806 | 1.1801 | 50.30 |
| ff_bcs_bcs_3v0_125 | 78.8 | xdist.MRC | 1.1771 | 1.1768 | 59.71 |
| ff_bcs_bcs_3v6_m40 | 83.2 | xdist.MR | 1.1801 | 1.1809 | 44.86 |
| ff_bcs_bcs_3v6_27 | 80.4 | xdist.MR | 1.1806 | 1.1814 | 51.22 |
| ff_bcs_bcs_3v6_125 | 78.8 | xdist.MRC | 1.1771 | 1.1782 | 60.41 |
| ff_bcs_wcs_3v0_m40 | 72.7 | xdist.MR | 1.1758 | 1.1753 | 36.15 |
| ff_bcs_wcs_3v0_27 | 68.6 | xdist.MR | 1.1749 | 1.1745 | 41.51 |
| ff_bcs_wcs_3v0_125 | 67.9 | xdist.MR | 1.1694 | 1.1693 | 49.18 |
| ff_bcs_wcs_3v6_m40 | 72.7 | xdist.MR | 1.1757 | 1.1766 | 37.29 |
| ff_bcs_wcs_3v6_27 | 68.7 | xdist.MR | 1.1748 | 1.1758 | 42.41 |
| ff_bcs_wcs_3v6_125 | 68.0 | xdist.MR | 1.1694 | 1.1706 | 49.86 |
| ff_wcs_typ_3v0_m40 | 78.1 | xdist.MR | 1.1905 | 1.1899 | 39.75 |
| ff_wcs_typ_3v0_27 | 74.9 | xdist.MR | 1.1944 | 1.1939 | 45.72 |
| ff_wcs_typ_3v0_125 | 75.8 | xdist.MR | 1.1963 | 1.1960 | 54.27 |
| ff_wcs_typ_3v6_m40 | 78.2 | xdist.MR | 1.1904 | 1.1912 | 40.88 |
| ff_wcs_typ_3v6_27 | 75.0 | xdist.MR | 1.1944 | 1.1952 | 46.62 |
| ff_wcs_typ_3v6_125 | 75.9 | xdist.MR | 1.1963 | 1.1974 | 54.95 |
| ff_wcs_bcs_3v0_m40 | 83.6 | xdist.MR | 1.1928 | 1.1921 | 43.92 |
| ff_wcs_bcs_3v0_27 | 81.2 | xdist.MR | 1.1974 | 1.1968 | 50.58 |
| ff_wcs_bcs_3v0_125 | 78.2 | xdist.MRC | 1.2003 | 1.1999 | 60.09 |
| ff_wcs_bcs_3v6_m40 | 83.7 | xdist.MR | 1.1928 | 1.1934 | 45.06 |
| ff_wcs_bcs_3v6_27 | 81.3 | xdist.MR | 1.1974 | 1.1982 | 51.49 |
| ff_wcs_bcs_3v6_125 | 78.1 | xdist.MRC | 1.2004 | 1.2013 | 60.78 |
| ff_wcs_wcs_3v0_m40 | 73.2 | xdist.MR | 1.1884 | 1.1878 | 36.31 |
| ff_wcs_wcs_3v0_27 | 69.4 | xdist.MR | 1.1916 | 1.1912 | 41.73 |
| ff_wcs_wcs_3v0_125 | 69.2 | xdist.MR | 1.1926 | 1.1925 | 49.49 |
| ff_wcs_wcs_3v6_m40 | 73.3 | xdist.MR | 1.1883 | 1.1891 | 37.45 |
| ff_wcs_wcs_3v6_27 | 69.5 | xdist.MR | 1.1916 | 1.1925 | 42.63 |
| ff_wcs_wcs_3v6_125 | 69.3 | xdist.MR | 1.1926 | 1.1937 | 50.16 |
| sf_typ_typ_3v0_m40 | 83.0 | xdist.MR | 1.1833 | 1.1825 | 39.44 |
| sf_typ_typ_3v0_27 | 79.9 | xdist.MR | 1.1848 | 1.1841 | 45.40 |
| sf_typ_typ_3v0_125 | 81.1 | xdist.MR | 1.1831 | 1.1825 | 53.92 |
| sf_typ_typ_3v6_m40 | 83.1 | xdist.MR | 1.1833 | 1.1838 | 40.54 |
| sf_typ_typ_3v6_27 | 80.0 | xdist.MR | 1.1848 | 1.1854 | 46.28 |
| sf_typ_typ_3v6_125 | 81.2 | xdist.MR | 1.1830 | 1.1839 | 54.58 |
| sf_typ_bcs_3v0_m40 | 88.8 | xdist.MR | 1.1856 | 1.1847 | 43.59 |
| sf_typ_bcs_3v0_27 | 86.4 | xdist.MR | 1.1879 | 1.1870 | 50.23 |
| sf_typ_bcs_3v0_125 | 89.0 | xdist.MR | 1.1871 | 1.1864 | 59.71 |
| sf_typ_bcs_3v6_m40 | 88.9 | xdist.MR | 1.1856 | 1.1860 | 44.70 |
| sf_typ_bcs_3v6_27 | 86.5 | xdist.MR | 1.1878 | 1.1884 | 51.11 |
| sf_typ_bcs_3v6_125 | 89.1 | xdist.MR | 1.1871 | 1.1878 | 60.38 |
| sf_typ_wcs_3v0_m40 | 77.9 | xdist.MR | 1.1812 | 1.1804 | 36.02 |
| sf_typ_wcs_3v0_27 | 74.2 | xdist.MR | 1.1821 | 1.1815 | 41.43 |
| sf_typ_wcs_3v0_125 | 74.3 | xdist.MR | 1.1794 | 1.1790 | 49.16 |
| sf_typ_wcs_3v6_m40 | 78.0 | xdist.MR | 1.1811 | 1.1817 | 37.12 |
| sf_typ_wcs_3v6_27 | 74.3 | xdist.MR | 1.1820 | 1.1827 | 42.30 |
| sf_typ_wcs_3v6_125 | 74.4 | xdist.MR | 1.1793 | 1.1802 | 49.82 |
| sf_bcs_typ_3v0_m40 | 82.7 | xdist.MR | 1.1778 | 1.1770 | 39.36 |
| sf_bcs_typ_3v0_27 | 79.5 | xdist.MR | 1.1776 | 1.1769 | 45.30 |
| sf_bcs_typ_3v0_125 | 80.5 | xdist.MR | 1.1731 | 1.1726 | 53.77 |
| sf_bcs_typ_3v6_m40 | 82.8 | xdist.MR | 1.1778 | 1.1783 | 40.47 |
| sf_bcs_typ_3v6_27 | 79.6 | xdist.MR | 1.1775 | 1.1782 | 46.17 |
| sf_bcs_typ_3v6_125 | 80.6 | xdist.MR | 1.1730 | 1.1739 | 54.44 |
| sf_bcs_bcs_3v0_m40 | 88.5 | xdist.MR | 1.1802 | 1.1792 | 43.50 |
| sf_bcs_bcs_3v0_27 | 86.0 | xdist.MR | 1.1806 | 1.1798 | 50.12 |
| sf_bcs_bcs_3v0_125 | 88.4 | xdist.MR | 1.1771 | 1.1765 | 59.55 |
| sf_bcs_bcs_3v6_m40 | 88.6 | xdist.MR | 1.1801 | 1.1806 | 44.62 |
| sf_bcs_bcs_3v6_27 | 86.1 | xdist.MR | 1.1806 | 1.1811 | 51.00 |
| sf_bcs_bcs_3v6_125 | 88.5 | xdist.MR | 1.1771 | 1.1779 | 60.22 |
| sf_bcs_wcs_3v0_m40 | 77.7 | xdist.MR | 1.1757 | 1.1750 | 35.95 |
| sf_bcs_wcs_3v0_27 | 73.8 | xdist.MR | 1.1749 | 1.1742 | 41.33 |
| sf_bcs_wcs_3v0_125 | 73.7 | xdist.MR | 1.1694 | 1.1690 | 49.03 |
| sf_bcs_wcs_3v6_m40 | 77.8 | xdist.MR | 1.1757 | 1.1763 | 37.05 |
| sf_bcs_wcs_3v6_27 | 73.9 | xdist.MR | 1.1748 | 1.1755 | 42.21 |
| sf_bcs_wcs_3v6_125 | 73.8 | xdist.MR | 1.1693 | 1.1703 | 49.69 |
| sf_wcs_typ_3v0_m40 | 83.3 | xdist.MR | 1.1904 | 1.1896 | 39.54 |
| sf_wcs_typ_3v0_27 | 80.4 | xdist.MR | 1.1944 | 1.1936 | 45.54 |
| sf_wcs_typ_3v0_125 | 81.9 | xdist.MR | 1.1963 | 1.1957 | 54.11 |
| sf_wcs_typ_3v6_m40 | 83.4 | xdist.MR | 1.1904 | 1.1909 | 40.64 |
| sf_wcs_typ_3v6_27 | 80.5 | xdist.MR | 1.1943 | 1.1949 | 46.41 |
| sf_wcs_typ_3v6_125 | 82.0 | xdist.MR | 1.1963 | 1.1970 | 54.77 |
| sf_wcs_bcs_3v0_m40 | 89.1 | xdist.MR | 1.1928 | 1.1918 | 43.71 |
| sf_wcs_bcs_3v0_27 | 86.9 | xdist.MR | 1.1974 | 1.1965 | 50.39 |
| sf_wcs_bcs_3v0_125 | 89.9 | xdist.MR | 1.2003 | 1.1996 | 59.92 |
| sf_wcs_bcs_3v6_m40 | 89.2 | xdist.MR | 1.1927 | 1.1932 | 44.81 |
| sf_wcs_bcs_3v6_27 | 87.0 | xdist.MR | 1.1973 | 1.1979 | 51.27 |
| sf_wcs_bcs_3v6_125 | 90.0 | xdist.MR | 1.2003 | 1.2010 | 60.59 |
| sf_wcs_wcs_3v0_m40 | 78.2 | xdist.MR | 1.1883 | 1.1876 | 36.12 |
| sf_wcs_wcs_3v0_27 | 74.6 | xdist.MR | 1.1916 | 1.1909 | 41.56 |
| sf_wcs_wcs_3v0_125 | 75.1 | xdist.MR | 1.1926 | 1.1922 | 49.33 |
| sf_wcs_wcs_3v6_m40 | 78.3 | xdist.MR | 1.1883 | 1.1889 | 37.21 |
| sf_wcs_wcs_3v6_27 | 74.7 | xdist.MR | 1.1916 | 1.1922 | 42.42 |
| sf_wcs_wcs_3v6_125 | 75.2 | xdist.MR | 1.1926 | 1.1934 | 49.99 |
| fs_typ_typ_3v0_m40 | 79.5 | xdist.MR | 1.1833 | 1.1824 | 39.42 |
| fs_typ_typ_3v0_27 | 76.2 | xdist.MR | 1.1848 | 1.1841 | 45.40 |
| fs_typ_typ_3v0_125 | 77.0 | xdist.MR | 1.1830 | 1.1825 | 53.92 |
| fs_typ_typ_3v6_m40 | 79.6 | xdist.MR | 1.1833 | 1.1838 | 40.45 |
| fs_typ_typ_3v6_27 | 76.3 | xdist.MR | 1.1848 | 1.1855 | 46.22 |
| fs_typ_typ_3v6_125 | 77.2 | xdist.MR | 1.1831 | 1.1839 | 54.55 |
| fs_typ_bcs_3v0_m40 | 85.1 | xdist.MR | 1.1856 | 1.1846 | 43.57 |
| fs_typ_bcs_3v0_27 | 82.6 | xdist.MR | 1.1878 | 1.1870 | 50.23 |
| fs_typ_bcs_3v0_125 | 84.7 | xdist.MR | 1.1871 | 1.1864 | 59.72 |
| fs_typ_bcs_3v6_m40 | 85.2 | xdist.MR | 1.1856 | 1.1861 | 44.62 |
| fs_typ_bcs_3v6_27 | 82.7 | xdist.MR | 1.1879 | 1.1884 | 51.06 |
| fs_typ_bcs_3v6_125 | 84.9 | xdist.MR | 1.1872 | 1.1879 | 60.36 |
| fs_typ_wcs_3v0_m40 | 74.6 | xdist.MR | 1.1812 | 1.1804 | 36.00 |
| fs_typ_wcs_3v0_27 | 70.7 | xdist.MR | 1.1821 | 1.1814 | 41.42 |
| fs_typ_wcs_3v0_125 | 70.4 | xdist.MR | 1.1794 | 1.1790 | 49.16 |
| fs_typ_wcs_3v6_m40 | 74.6 | xdist.MR | 1.1812 | 1.1818 | 37.03 |
| fs_typ_wcs_3v6_27 | 70.8 | xdist.MR | 1.1821 | 1.1828 | 42.24 |
| fs_typ_wcs_3v6_125 | 70.5 | xdist.MR | 1.1794 | 1.1803 | 49.79 |
| fs_bcs_typ_3v0_m40 | 79.2 | xdist.MR | 1.1778 | 1.1770 | 39.34 |
| fs_bcs_typ_3v0_27 | 75.9 | xdist.MR | 1.1776 | 1.1769 | 45.29 |
| fs_bcs_typ_3v0_125 | 76.4 | xdist.MR | 1.1730 | 1.1726 | 53.78 |
| fs_bcs_typ_3v6_m40 | 79.3 | xdist.MR | 1.1778 | 1.1784 | 40.37 |
| fs_bcs_typ_3v6_27 | 76.0 | xdist.MR | 1.1776 | 1.1782 | 46.12 |
| fs_bcs_typ_3v6_125 | 76.6 | xdist.MR | 1.1731 | 1.1740 | 54.41 |
| fs_bcs_bcs_3v0_m40 | 84.9 | xdist.MR | 1.1801 | 1.1792 | 43.48 |
| fs_bcs_bcs_3v0_27 | 82.2 | xdist.MR | 1.1806 | 1.1798 | 50.11 |
| fs_bcs_bcs_3v0_125 | 84.1 | xdist.MR | 1.1771 | 1.1765 | 59.55 |
| fs_bcs_bcs_3v6_m40 | 85.0 | xdist.MR | 1.1801 | 1.1806 | 44.53 |
| fs_bcs_bcs_3v6_27 | 82.3 | xdist.MR | 1.1806 | 1.1812 | 50.95 |
| fs_bcs_bcs_3v6_125 | 84.2 | xdist.MR | 1.1772 | 1.1779 | 60.20 |
| fs_bcs_wcs_3v0_m40 | 74.3 | xdist.MR | 1.1757 | 1.1750 | 35.92 |
| fs_bcs_wcs_3v0_27 | 70.3 | xdist.MR | 1.1749 | 1.1742 | 41.32 |
| fs_bcs_wcs_3v0_125 | 69.8 | xdist.MR | 1.1694 | 1.1690 | 49.03 |
| fs_bcs_wcs_3v6_m40 | 74.4 | xdist.MR | 1.1757 | 1.1763 | 36.96 |
| fs_bcs_wcs_3v6_27 | 70.4 | xdist.MR | 1.1749 | 1.1755 | 42.15 |
| fs_bcs_wcs_3v6_125 | 69.9 | xdist.MR | 1.1694 | 1.1704 | 49.66 |
| fs_wcs_typ_3v0_m40 | 79.8 | xdist.MR | 1.1904 | 1.1895 | 39.52 |
| fs_wcs_typ_3v0_27 | 76.7 | xdist.MR | 1.1943 | 1.1935 | 45.54 |
| fs_wcs_typ_3v0_125 | 77.8 | xdist.MR | 1.1963 | 1.1957 | 54.12 |
| fs_wcs_typ_3v6_m40 | 79.9 | xdist.MR | 1.1904 | 1.1909 | 40.55 |
| fs_wcs_typ_3v6_27 | 76.8 | xdist.MR | 1.1944 | 1.1949 | 46.36 |
| fs_wcs_typ_3v6_125 | 77.9 | xdist.MR | 1.1963 | 1.1971 | 54.74 |
| fs_wcs_bcs_3v0_m40 | 85.5 | xdist.MR | 1.1927 | 1.1918 | 43.69 |
| fs_wcs_bcs_3v0_27 | 83.1 | xdist.MR | 1.1974 | 1.1965 | 50.39 |
| fs_wcs_bcs_3v0_125 | 85.5 | xdist.MR | 1.2003 | 1.1996 | 59.93 |
| fs_wcs_bcs_3v6_m40 | 85.6 | xdist.MR | 1.1928 | 1.1932 | 44.73 |
| fs_wcs_bcs_3v6_27 | 83.2 | xdist.MR | 1.1974 | 1.1979 | 51.22 |
| fs_wcs_bcs_3v6_125 | 85.7 | xdist.MR | 1.2004 | 1.2011 | 60.57 |
| fs_wcs_wcs_3v0_m40 | 74.9 | xdist.MR | 1.1883 | 1.1875 | 36.09 |
| fs_wcs_wcs_3v0_27 | 71.1 | xdist.MR | 1.1916 | 1.1909 | 41.55 |
| fs_wcs_wcs_3v0_125 | 71.2 | xdist.MR | 1.1926 | 1.1921 | 49.34 |
| fs_wcs_wcs_3v6_m40 | 75.0 | xdist.MR | 1.1883 | 1.1889 | 37.12 |
| fs_wcs_wcs_3v6_27 | 71.2 | xdist.MR | 1.1916 | 1.1923 | 42.36 |
| fs_wcs_wcs_3v6_125 | 71.3 | xdist.MR | 1.1926 | 1.1935 | 49.96 |
| tt_typ_typ_3v3_27 | 78.1 | xdist.MR | 1.1849 | 1.1848 | 45.79 |

## Below the 50 mV limit

None.

## Devices that match no topology device

None.
