"""Row cell generators"""

from uplatile.cells import conb, decap, fill, inv, tap

GENERATORS = {
    "uplatile__tap_1": tap.tap_1,
    "uplatile__fill_1": fill.fill_1,
    "uplatile__decap_4": decap.decap_4,
    "uplatile__conb_1": conb.conb_1,
    "uplatile__inv_2": inv.inv_2,
}
