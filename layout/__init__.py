# ENSIGN-DRIVE layout scripts
