"""Measurement code of the brasar converter: the servo-loop edge extractor and the ngspice log reader."""
