"""baltrim.bias_design: the constant-gm design current of the bias core at a corner."""

import math
import unittest

from baltrim.bias_design import design_ibn, rs_ohm, kp_fit


class KnownAnswer(unittest.TestCase):
    def test_typical(self):
        # tt, 27 C, typical rppd: Rs = 255.227 ohm x 106 squares = 27054 ohm. The fixed point lies between
        # the 4 and 5 uA points of the characterisation: at 5 uA, I_pred = 0.25 / (70.6243e-6 x 27054^2)
        # = 4.836 uA < 5 uA; at 4 uA, 0.25 / (67.7991e-6 x 27054^2) = 5.038 uA > 4 uA. Linear between:
        # I = 4 + 1.038 / (1.038 + 0.164) = 4.864 uA, ibn = 2 I = 9.728 uA (ngspice's own solve in
        # benches/startup.sp at tt: 9.7276 uA).
        self.assertAlmostEqual(rs_ohm("typ", 27), 27054.1, delta=0.5)
        self.assertAlmostEqual(design_ibn("tt", 27, "typ") * 1e6, 9.728, delta=0.005)

    def test_square_law_by_hand(self):
        # The equation itself at the 5 uA point: a factor of 2 in K, W/L or ibn's ratio would show here.
        rs = rs_ohm("typ", 27)
        kp5 = kp_fit("tt", 27)[2]
        i_pred = 2 * (1 - 1 / math.sqrt(4)) ** 2 / (kp5 * 2 * rs ** 2)
        self.assertAlmostEqual(i_pred * 1e6, 4.836, delta=0.005)
        self.assertTrue(4e-6 < design_ibn("tt", 27, "typ") / 2 < 5e-6)

    def test_corners_known(self):
        # The same solve in benches/startup.sp at each corner of signoff/baltrim.limits.toml.
        for process, temp, res, expect in (("ss", 85, "wcs", 9.9655), ("ss", 0, "wcs", 7.6875),
                                           ("ff", 0, "bcs", 10.4797), ("ff", 85, "bcs", 13.3983)):
            with self.subTest(process=process, temp=temp, res=res):
                self.assertAlmostEqual(design_ibn(process, temp, res) * 1e6, expect, delta=0.01)


class Trends(unittest.TestCase):
    def test_hotter_more_current(self):
        # Mobility falls faster with temperature than rppd rises: a constant-gm current rises when hot.
        for process, res in (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs")):
            cold, mid, hot = (design_ibn(process, t, res) for t in (0, 27, 85))
            self.assertLess(cold, mid)
            self.assertLess(mid, hot)

    def test_resistor_corner(self):
        # I ~ 1/Rs^2: the high-resistance corner gives less current, the low one more, by about the
        # square of the sheet ratio.
        wcs, typ, bcs = (design_ibn("tt", 27, r) for r in ("wcs", "typ", "bcs"))
        self.assertLess(wcs, typ)
        self.assertLess(typ, bcs)
        self.assertAlmostEqual(typ / wcs, (rs_ohm("wcs", 27) / rs_ohm("typ", 27)) ** 2, delta=0.05)

    def test_resistor_warms(self):
        self.assertLess(rs_ohm("typ", 0), rs_ohm("typ", 27))
        self.assertLess(rs_ohm("typ", 27), rs_ohm("typ", 85))


class Garbled(unittest.TestCase):
    def test_unknown_process(self):
        for bad in ("nokit", "TT", "", None, 1):
            with self.subTest(bad=bad), self.assertRaises(ValueError):
                design_ibn(bad, 27, "typ")

    def test_unknown_res(self):
        for bad in ("typical", "wc", "", None):
            with self.subTest(bad=bad), self.assertRaises(ValueError):
                design_ibn("tt", 27, bad)

    def test_bad_temperature(self):
        for bad in (float("nan"), float("inf"), -40, 125):
            with self.subTest(bad=bad), self.assertRaises(ValueError):
                design_ibn("tt", bad, "typ")
        for bad in ("27", None, True):
            with self.subTest(bad=bad), self.assertRaises(TypeError):
                design_ibn("tt", bad, "typ")

    def test_swapped_arguments(self):
        with self.assertRaises(ValueError):
            design_ibn("typ", 27, "tt")


if __name__ == "__main__":
    unittest.main()
