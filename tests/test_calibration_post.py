import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import calibration_post  # noqa: E402


def project(tmp_path, image_age):
    (tmp_path / "rtl").mkdir()
    source = tmp_path / "rtl" / "cal_ctrl.sv"
    source.write_text("module cal_ctrl; endmodule\n")
    os.utime(source, (1000, 1000))
    image = tmp_path / "build" / "rtl" / "cal_ctrl_cosim.vvp"
    if image_age is not None:
        image.parent.mkdir(parents=True)
        image.write_text("image\n")
        os.utime(image, (1000 + image_age, 1000 + image_age))
    return image


def test_fresh_image_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration_post, "ROOT", tmp_path)
    monkeypatch.setattr(calibration_post, "IMAGE", project(tmp_path, 10))
    assert calibration_post.stale_image() is None


def test_old_image_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration_post, "ROOT", tmp_path)
    monkeypatch.setattr(calibration_post, "IMAGE", project(tmp_path, -10))
    assert "older" in calibration_post.stale_image()


def test_missing_image_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration_post, "ROOT", tmp_path)
    monkeypatch.setattr(calibration_post, "IMAGE", project(tmp_path, None))
    assert "missing" in calibration_post.stale_image()
