* DRAM drives of the 16 pins, written by bench/vref_bounce_pwl.py
* pin 0 held low; stop at 72.500 ns
vdrv0 drive0 0 pwl(0.0000n 0 72.5000n 0)
vdrv1 drive1 0 pwl(0.0000n 0 7.4167n 0 7.5833n {vddq} 8.6667n {vddq} 8.8333n 0 9.2917n 0
+ 9.4583n {vddq} 9.9167n {vddq} 10.0833n 0 10.5417n 0 10.7083n {vddq} 11.7917n {vddq} 11.9583n 0
+ 12.4167n 0 12.5833n {vddq} 14.9167n {vddq} 15.0833n 0 15.5417n 0 15.7083n {vddq} 16.7917n {vddq}
+ 16.9583n 0 27.4167n 0 27.5833n {vddq} 28.6667n {vddq} 28.8333n 0 29.2917n 0 29.4583n {vddq}
+ 29.9167n {vddq} 30.0833n 0 30.5417n 0 30.7083n {vddq} 31.7917n {vddq} 31.9583n 0 32.4167n 0
+ 32.5833n {vddq} 34.9167n {vddq} 35.0833n 0 35.5417n 0 35.7083n {vddq} 36.7917n {vddq} 36.9583n 0
+ 38.6667n 0 38.8333n {vddq} 39.9167n {vddq} 40.0833n 0 40.5417n 0 40.7083n {vddq} 41.1667n {vddq}
+ 41.3333n 0 42.4167n 0 42.5833n {vddq} 43.0417n {vddq} 43.2083n 0 43.6667n 0 43.8333n {vddq}
+ 45.5417n {vddq} 45.7083n 0 46.1667n 0 46.3333n {vddq} 48.0417n {vddq} 48.2083n 0 49.2917n 0
+ 49.4583n {vddq} 50.5417n {vddq} 50.7083n 0 51.7917n 0 51.9583n {vddq} 52.4167n {vddq} 52.5833n 0
+ 53.0417n 0 53.2083n {vddq} 53.6667n {vddq} 53.8333n 0 54.2917n 0 54.4583n {vddq} 54.9167n {vddq}
+ 55.0833n 0 55.5417n 0 55.7083n {vddq} 57.4167n {vddq} 57.5833n 0 59.9167n 0 60.0833n {vddq}
+ 64.9167n {vddq} 65.0833n 0 72.5000n 0)
vdrv2 drive2 0 pwl(0.0000n 0 7.4167n 0 7.5833n {vddq} 8.0417n {vddq} 8.2083n 0 8.6667n 0
+ 8.8333n {vddq} 10.5417n {vddq} 10.7083n 0 11.7917n 0 11.9583n {vddq} 13.0417n {vddq} 13.2083n 0
+ 14.2917n 0 14.4583n {vddq} 14.9167n {vddq} 15.0833n 0 15.5417n 0 15.7083n {vddq} 16.1667n {vddq}
+ 16.3333n 0 16.7917n 0 16.9583n {vddq} 17.4167n {vddq} 17.5833n 0 27.4167n 0 27.5833n {vddq}
+ 28.0417n {vddq} 28.2083n 0 28.6667n 0 28.8333n {vddq} 30.5417n {vddq} 30.7083n 0 31.7917n 0
+ 31.9583n {vddq} 33.0417n {vddq} 33.2083n 0 34.2917n 0 34.4583n {vddq} 34.9167n {vddq} 35.0833n 0
+ 35.5417n 0 35.7083n {vddq} 36.1667n {vddq} 36.3333n 0 36.7917n 0 36.9583n {vddq} 37.4167n {vddq}
+ 37.5833n 0 38.0417n 0 38.2083n {vddq} 42.4167n {vddq} 42.5833n 0 46.1667n 0 46.3333n {vddq}
+ 46.7917n {vddq} 46.9583n 0 49.9167n 0 50.0833n {vddq} 51.1667n {vddq} 51.3333n 0 53.6667n 0
+ 53.8333n {vddq} 54.2917n {vddq} 54.4583n 0 54.9167n 0 55.0833n {vddq} 55.5417n {vddq} 55.7083n 0
+ 59.9167n 0 60.0833n {vddq} 64.9167n {vddq} 65.0833n 0 72.5000n 0)
vdrv3 drive3 0 pwl(0.0000n 0 8.6667n 0 8.8333n {vddq} 9.2917n {vddq} 9.4583n 0 12.4167n 0
+ 12.5833n {vddq} 13.6667n {vddq} 13.8333n 0 16.1667n 0 16.3333n {vddq} 16.7917n {vddq} 16.9583n 0
+ 28.6667n 0 28.8333n {vddq} 29.2917n {vddq} 29.4583n 0 32.4167n 0 32.5833n {vddq} 33.6667n {vddq}
+ 33.8333n 0 36.1667n 0 36.3333n {vddq} 36.7917n {vddq} 36.9583n 0 37.4167n 0 37.5833n {vddq}
+ 38.0417n {vddq} 38.2083n 0 39.9167n 0 40.0833n {vddq} 42.4167n {vddq} 42.5833n 0 43.6667n 0
+ 43.8333n {vddq} 44.2917n {vddq} 44.4583n 0 46.1667n 0 46.3333n {vddq} 46.7917n {vddq} 46.9583n 0
+ 47.4167n 0 47.5833n {vddq} 48.6667n {vddq} 48.8333n 0 49.9167n 0 50.0833n {vddq} 51.7917n {vddq}
+ 51.9583n 0 52.4167n 0 52.5833n {vddq} 53.0417n {vddq} 53.2083n 0 53.6667n 0 53.8333n {vddq}
+ 54.2917n {vddq} 54.4583n 0 55.5417n 0 55.7083n {vddq} 57.4167n {vddq} 57.5833n 0 59.9167n 0
+ 60.0833n {vddq} 64.9167n {vddq} 65.0833n 0 72.5000n 0)
vdrv4 drive4 0 pwl(0.0000n 0 8.0417n 0 8.2083n {vddq} 9.9167n {vddq} 10.0833n 0 10.5417n 0
+ 10.7083n {vddq} 11.1667n {vddq} 11.3333n 0 11.7917n 0 11.9583n {vddq} 12.4167n {vddq} 12.5833n 0
+ 13.6667n 0 13.8333n {vddq} 16.7917n {vddq} 16.9583n 0 28.0417n 0 28.2083n {vddq} 29.9167n {vddq}
+ 30.0833n 0 30.5417n 0 30.7083n {vddq} 31.1667n {vddq} 31.3333n 0 31.7917n 0 31.9583n {vddq}
+ 32.4167n {vddq} 32.5833n 0 33.6667n 0 33.8333n {vddq} 36.7917n {vddq} 36.9583n 0 37.4167n 0
+ 37.5833n {vddq} 38.0417n {vddq} 38.2083n 0 40.5417n 0 40.7083n {vddq} 42.4167n {vddq} 42.5833n 0
+ 44.2917n 0 44.4583n {vddq} 44.9167n {vddq} 45.0833n 0 46.1667n 0 46.3333n {vddq} 46.7917n {vddq}
+ 46.9583n 0 48.0417n 0 48.2083n {vddq} 49.2917n {vddq} 49.4583n 0 49.9167n 0 50.0833n {vddq}
+ 51.1667n {vddq} 51.3333n 0 51.7917n 0 51.9583n {vddq} 52.4167n {vddq} 52.5833n 0 53.0417n 0
+ 53.2083n {vddq} 54.2917n {vddq} 54.4583n 0 54.9167n 0 55.0833n {vddq} 57.4167n {vddq} 57.5833n 0
+ 59.9167n 0 60.0833n {vddq} 64.9167n {vddq} 65.0833n 0 72.5000n 0)
vdrv5 drive5 0 pwl(0.0000n 0 7.4167n 0 7.5833n {vddq} 8.0417n {vddq} 8.2083n 0 9.2917n 0
+ 9.4583n {vddq} 10.5417n {vddq} 10.7083n 0 11.7917n 0 11.9583n {vddq} 12.4167n {vddq} 12.5833n 0
+ 13.0417n 0 13.2083n {vddq} 13.6667n {vddq} 13.8333n 0 14.2917n 0 14.4583n {vddq} 14.9167n {vddq}
+ 15.0833n 0 15.5417n 0 15.7083n {vddq} 17.4167n {vddq} 17.5833n 0 27.4167n 0 27.5833n {vddq}
+ 28.0417n {vddq} 28.2083n 0 29.2917n 0 29.4583n {vddq} 30.5417n {vddq} 30.7083n 0 31.7917n 0
+ 31.9583n {vddq} 32.4167n {vddq} 32.5833n 0 33.0417n 0 33.2083n {vddq} 33.6667n {vddq} 33.8333n 0
+ 34.2917n 0 34.4583n {vddq} 34.9167n {vddq} 35.0833n 0 35.5417n 0 35.7083n {vddq} 39.9167n {vddq}
+ 40.0833n 0 43.6667n 0 43.8333n {vddq} 44.2917n {vddq} 44.4583n 0 47.4167n 0 47.5833n {vddq}
+ 48.6667n {vddq} 48.8333n 0 51.1667n 0 51.3333n {vddq} 51.7917n {vddq} 51.9583n 0 52.4167n 0
+ 52.5833n {vddq} 53.0417n {vddq} 53.2083n 0 54.9167n 0 55.0833n {vddq} 57.4167n {vddq} 57.5833n 0
+ 59.9167n 0 60.0833n {vddq} 64.9167n {vddq} 65.0833n 0 72.5000n 0)
vdrv6 drive6 0 pwl(0.0000n 0 8.0417n 0 8.2083n {vddq} 8.6667n {vddq} 8.8333n 0 11.7917n 0
+ 11.9583n {vddq} 13.0417n {vddq} 13.2083n 0 15.5417n 0 15.7083n {vddq} 16.1667n {vddq} 16.3333n 0
+ 16.7917n 0 16.9583n {vddq} 17.4167n {vddq} 17.5833n 0 28.0417n 0 28.2083n {vddq} 28.6667n {vddq}
+ 28.8333n 0 31.7917n 0 31.9583n {vddq} 33.0417n {vddq} 33.2083n 0 35.5417n 0 35.7083n {vddq}
+ 36.1667n {vddq} 36.3333n 0 36.7917n 0 36.9583n {vddq} 37.4167n {vddq} 37.5833n 0 39.2917n 0
+ 39.4583n {vddq} 41.7917n {vddq} 41.9583n 0 43.0417n 0 43.2083n {vddq} 43.6667n {vddq} 43.8333n 0
+ 45.5417n 0 45.7083n {vddq} 46.1667n {vddq} 46.3333n 0 46.7917n 0 46.9583n {vddq} 48.0417n {vddq}
+ 48.2083n 0 49.2917n 0 49.4583n {vddq} 51.1667n {vddq} 51.3333n 0 51.7917n 0 51.9583n {vddq}
+ 52.4167n {vddq} 52.5833n 0 53.0417n 0 53.2083n {vddq} 53.6667n {vddq} 53.8333n 0 54.9167n 0
+ 55.0833n {vddq} 57.4167n {vddq} 57.5833n 0 59.9167n 0 60.0833n {vddq} 64.9167n {vddq} 65.0833n 0
+ 72.5000n 0)
vdrv7 drive7 0 pwl(0.0000n 0 9.2917n 0 9.4583n {vddq} 9.9167n {vddq} 10.0833n 0 10.5417n 0
+ 10.7083n {vddq} 11.1667n {vddq} 11.3333n 0 13.0417n 0 13.2083n {vddq} 15.5417n {vddq} 15.7083n 0
+ 16.7917n 0 16.9583n {vddq} 17.4167n {vddq} 17.5833n 0 29.2917n 0 29.4583n {vddq} 29.9167n {vddq}
+ 30.0833n 0 30.5417n 0 30.7083n {vddq} 31.1667n {vddq} 31.3333n 0 33.0417n 0 33.2083n {vddq}
+ 35.5417n {vddq} 35.7083n 0 36.7917n 0 36.9583n {vddq} 37.4167n {vddq} 37.5833n 0 39.2917n 0
+ 39.4583n {vddq} 39.9167n {vddq} 40.0833n 0 40.5417n 0 40.7083n {vddq} 41.7917n {vddq} 41.9583n 0
+ 43.0417n 0 43.2083n {vddq} 44.9167n {vddq} 45.0833n 0 45.5417n 0 45.7083n {vddq} 46.1667n {vddq}
+ 46.3333n 0 46.7917n 0 46.9583n {vddq} 47.4167n {vddq} 47.5833n 0 48.6667n 0 48.8333n {vddq}
+ 51.7917n {vddq} 51.9583n 0 52.4167n 0 52.5833n {vddq} 53.0417n {vddq} 53.2083n 0 55.5417n 0
+ 55.7083n {vddq} 57.4167n {vddq} 57.5833n 0 59.9167n 0 60.0833n {vddq} 64.9167n {vddq} 65.0833n 0
+ 72.5000n 0)
vdrv8 drive8 0 pwl(0.0000n 0 7.4167n 0 7.5833n {vddq} 10.5417n {vddq} 10.7083n 0 14.2917n 0
+ 14.4583n {vddq} 14.9167n {vddq} 15.0833n 0 27.4167n 0 27.5833n {vddq} 30.5417n {vddq} 30.7083n 0
+ 34.2917n 0 34.4583n {vddq} 34.9167n {vddq} 35.0833n 0 38.0417n 0 38.2083n {vddq} 39.2917n {vddq}
+ 39.4583n 0 41.7917n 0 41.9583n {vddq} 42.4167n {vddq} 42.5833n 0 43.0417n 0 43.2083n {vddq}
+ 43.6667n {vddq} 43.8333n 0 45.5417n 0 45.7083n {vddq} 48.0417n {vddq} 48.2083n 0 49.2917n 0
+ 49.4583n {vddq} 49.9167n {vddq} 50.0833n 0 51.7917n 0 51.9583n {vddq} 52.4167n {vddq} 52.5833n 0
+ 53.0417n 0 53.2083n {vddq} 54.2917n {vddq} 54.4583n 0 55.5417n 0 55.7083n {vddq} 57.4167n {vddq}
+ 57.5833n 0 59.9167n 0 60.0833n {vddq} 64.9167n {vddq} 65.0833n 0 72.5000n 0)
vdrv9 drive9 0 pwl(0.0000n 0 7.4167n 0 7.5833n {vddq} 9.2917n {vddq} 9.4583n 0 11.1667n 0
+ 11.3333n {vddq} 11.7917n {vddq} 11.9583n 0 13.0417n 0 13.2083n {vddq} 13.6667n {vddq} 13.8333n 0
+ 14.9167n 0 15.0833n {vddq} 16.1667n {vddq} 16.3333n 0 16.7917n 0 16.9583n {vddq} 17.4167n {vddq}
+ 17.5833n 0 27.4167n 0 27.5833n {vddq} 29.2917n {vddq} 29.4583n 0 31.1667n 0 31.3333n {vddq}
+ 31.7917n {vddq} 31.9583n 0 33.0417n 0 33.2083n {vddq} 33.6667n {vddq} 33.8333n 0 34.9167n 0
+ 35.0833n {vddq} 36.1667n {vddq} 36.3333n 0 36.7917n 0 36.9583n {vddq} 38.0417n {vddq} 38.2083n 0
+ 38.6667n 0 38.8333n {vddq} 39.2917n {vddq} 39.4583n 0 39.9167n 0 40.0833n {vddq} 41.1667n {vddq}
+ 41.3333n 0 41.7917n 0 41.9583n {vddq} 44.2917n {vddq} 44.4583n 0 44.9167n 0 45.0833n {vddq}
+ 46.1667n {vddq} 46.3333n 0 48.0417n 0 48.2083n {vddq} 49.2917n {vddq} 49.4583n 0 49.9167n 0
+ 50.0833n {vddq} 50.5417n {vddq} 50.7083n 0 51.7917n 0 51.9583n {vddq} 52.4167n {vddq} 52.5833n 0
+ 53.0417n 0 53.2083n {vddq} 54.9167n {vddq} 55.0833n 0 55.5417n 0 55.7083n {vddq} 57.4167n {vddq}
+ 57.5833n 0 59.9167n 0 60.0833n {vddq} 64.9167n {vddq} 65.0833n 0 72.5000n 0)
vdrv10 drive10 0 pwl(0.0000n 0 8.6667n 0 8.8333n {vddq} 11.7917n {vddq} 11.9583n 0 12.4167n 0
+ 12.5833n {vddq} 13.0417n {vddq} 13.2083n 0 15.5417n 0 15.7083n {vddq} 17.4167n {vddq} 17.5833n 0
+ 28.6667n 0 28.8333n {vddq} 31.7917n {vddq} 31.9583n 0 32.4167n 0 32.5833n {vddq} 33.0417n {vddq}
+ 33.2083n 0 35.5417n 0 35.7083n {vddq} 37.4167n {vddq} 37.5833n 0 39.2917n 0 39.4583n {vddq}
+ 39.9167n {vddq} 40.0833n 0 41.1667n 0 41.3333n {vddq} 41.7917n {vddq} 41.9583n 0 43.0417n 0
+ 43.2083n {vddq} 44.2917n {vddq} 44.4583n 0 44.9167n 0 45.0833n {vddq} 46.1667n {vddq} 46.3333n 0
+ 46.7917n 0 46.9583n {vddq} 47.4167n {vddq} 47.5833n 0 48.0417n 0 48.2083n {vddq} 49.2917n {vddq}
+ 49.4583n 0 49.9167n 0 50.0833n {vddq} 52.4167n {vddq} 52.5833n 0 53.0417n 0 53.2083n {vddq}
+ 54.2917n {vddq} 54.4583n 0 56.1667n 0 56.3333n {vddq} 57.4167n {vddq} 57.5833n 0 59.9167n 0
+ 60.0833n {vddq} 64.9167n {vddq} 65.0833n 0 72.5000n 0)
vdrv11 drive11 0 pwl(0.0000n 0 8.0417n 0 8.2083n {vddq} 8.6667n {vddq} 8.8333n 0 9.2917n 0
+ 9.4583n {vddq} 10.5417n {vddq} 10.7083n 0 11.1667n 0 11.3333n {vddq} 13.6667n {vddq} 13.8333n 0
+ 14.2917n 0 14.4583n {vddq} 15.5417n {vddq} 15.7083n 0 28.0417n 0 28.2083n {vddq} 28.6667n {vddq}
+ 28.8333n 0 29.2917n 0 29.4583n {vddq} 30.5417n {vddq} 30.7083n 0 31.1667n 0 31.3333n {vddq}
+ 33.6667n {vddq} 33.8333n 0 34.2917n 0 34.4583n {vddq} 35.5417n {vddq} 35.7083n 0 37.4167n 0
+ 37.5833n {vddq} 38.6667n {vddq} 38.8333n 0 39.2917n 0 39.4583n {vddq} 39.9167n {vddq} 40.0833n 0
+ 41.1667n 0 41.3333n {vddq} 41.7917n {vddq} 41.9583n 0 42.4167n 0 42.5833n {vddq} 44.2917n {vddq}
+ 44.4583n 0 44.9167n 0 45.0833n {vddq} 46.7917n {vddq} 46.9583n 0 48.0417n 0 48.2083n {vddq}
+ 49.2917n {vddq} 49.4583n 0 50.5417n 0 50.7083n {vddq} 51.1667n {vddq} 51.3333n 0 51.7917n 0
+ 51.9583n {vddq} 52.4167n {vddq} 52.5833n 0 53.0417n 0 53.2083n {vddq} 53.6667n {vddq} 53.8333n 0
+ 54.2917n 0 54.4583n {vddq} 57.4167n {vddq} 57.5833n 0 59.9167n 0 60.0833n {vddq} 64.9167n {vddq}
+ 65.0833n 0 72.5000n 0)
vdrv12 drive12 0 pwl(0.0000n 0 7.4167n 0 7.5833n {vddq} 8.0417n {vddq} 8.2083n 0 11.1667n 0
+ 11.3333n {vddq} 12.4167n {vddq} 12.5833n 0 14.9167n 0 15.0833n {vddq} 15.5417n {vddq} 15.7083n 0
+ 16.1667n 0 16.3333n {vddq} 16.7917n {vddq} 16.9583n 0 27.4167n 0 27.5833n {vddq} 28.0417n {vddq}
+ 28.2083n 0 31.1667n 0 31.3333n {vddq} 32.4167n {vddq} 32.5833n 0 34.9167n 0 35.0833n {vddq}
+ 35.5417n {vddq} 35.7083n 0 36.1667n 0 36.3333n {vddq} 36.7917n {vddq} 36.9583n 0 38.6667n 0
+ 38.8333n {vddq} 41.1667n {vddq} 41.3333n 0 42.4167n 0 42.5833n {vddq} 43.0417n {vddq} 43.2083n 0
+ 44.9167n 0 45.0833n {vddq} 45.5417n {vddq} 45.7083n 0 46.1667n 0 46.3333n {vddq} 47.4167n {vddq}
+ 47.5833n 0 48.6667n 0 48.8333n {vddq} 50.5417n {vddq} 50.7083n 0 51.1667n 0 51.3333n {vddq}
+ 51.7917n {vddq} 51.9583n 0 52.4167n 0 52.5833n {vddq} 53.0417n {vddq} 53.2083n 0 54.2917n 0
+ 54.4583n {vddq} 57.4167n {vddq} 57.5833n 0 59.9167n 0 60.0833n {vddq} 64.9167n {vddq} 65.0833n 0
+ 72.5000n 0)
vdrv13 drive13 0 pwl(0.0000n 0 8.0417n 0 8.2083n {vddq} 8.6667n {vddq} 8.8333n 0 9.2917n 0
+ 9.4583n {vddq} 13.6667n {vddq} 13.8333n 0 28.0417n 0 28.2083n {vddq} 28.6667n {vddq} 28.8333n 0
+ 29.2917n 0 29.4583n {vddq} 33.6667n {vddq} 33.8333n 0 37.4167n 0 37.5833n {vddq} 38.0417n {vddq}
+ 38.2083n 0 41.1667n 0 41.3333n {vddq} 42.4167n {vddq} 42.5833n 0 44.9167n 0 45.0833n {vddq}
+ 45.5417n {vddq} 45.7083n 0 46.1667n 0 46.3333n {vddq} 46.7917n {vddq} 46.9583n 0 48.6667n 0
+ 48.8333n {vddq} 51.1667n {vddq} 51.3333n 0 52.4167n 0 52.5833n {vddq} 53.0417n {vddq} 53.2083n 0
+ 54.9167n 0 55.0833n {vddq} 55.5417n {vddq} 55.7083n 0 56.1667n 0 56.3333n {vddq} 57.4167n {vddq}
+ 57.5833n 0 59.9167n 0 60.0833n {vddq} 64.9167n {vddq} 65.0833n 0 72.5000n 0)
vdrv14 drive14 0 pwl(0.0000n 0 8.6667n 0 8.8333n {vddq} 10.5417n {vddq} 10.7083n 0 11.1667n 0
+ 11.3333n {vddq} 11.7917n {vddq} 11.9583n 0 12.4167n 0 12.5833n {vddq} 13.0417n {vddq} 13.2083n 0
+ 14.2917n 0 14.4583n {vddq} 17.4167n {vddq} 17.5833n 0 28.6667n 0 28.8333n {vddq} 30.5417n {vddq}
+ 30.7083n 0 31.1667n 0 31.3333n {vddq} 31.7917n {vddq} 31.9583n 0 32.4167n 0 32.5833n {vddq}
+ 33.0417n {vddq} 33.2083n 0 34.2917n 0 34.4583n {vddq} 37.4167n {vddq} 37.5833n 0 38.0417n 0
+ 38.2083n {vddq} 38.6667n {vddq} 38.8333n 0 41.1667n 0 41.3333n {vddq} 43.0417n {vddq} 43.2083n 0
+ 44.9167n 0 45.0833n {vddq} 45.5417n {vddq} 45.7083n 0 46.7917n 0 46.9583n {vddq} 47.4167n {vddq}
+ 47.5833n 0 48.6667n 0 48.8333n {vddq} 49.9167n {vddq} 50.0833n 0 50.5417n 0 50.7083n {vddq}
+ 51.7917n {vddq} 51.9583n 0 52.4167n 0 52.5833n {vddq} 53.0417n {vddq} 53.2083n 0 53.6667n 0
+ 53.8333n {vddq} 54.9167n {vddq} 55.0833n 0 55.5417n 0 55.7083n {vddq} 57.4167n {vddq} 57.5833n 0
+ 59.9167n 0 60.0833n {vddq} 64.9167n {vddq} 65.0833n 0 72.5000n 0)
vdrv15 drive15 0 pwl(0.0000n 0 7.4167n 0 7.5833n {vddq} 8.0417n {vddq} 8.2083n 0 8.6667n 0
+ 8.8333n {vddq} 9.2917n {vddq} 9.4583n 0 11.1667n 0 11.3333n {vddq} 13.6667n {vddq} 13.8333n 0
+ 14.9167n 0 15.0833n {vddq} 15.5417n {vddq} 15.7083n 0 27.4167n 0 27.5833n {vddq} 28.0417n {vddq}
+ 28.2083n 0 28.6667n 0 28.8333n {vddq} 29.2917n {vddq} 29.4583n 0 31.1667n 0 31.3333n {vddq}
+ 33.6667n {vddq} 33.8333n 0 34.9167n 0 35.0833n {vddq} 35.5417n {vddq} 35.7083n 0 37.4167n 0
+ 37.5833n {vddq} 38.0417n {vddq} 38.2083n 0 38.6667n 0 38.8333n {vddq} 39.9167n {vddq} 40.0833n 0
+ 41.1667n 0 41.3333n {vddq} 43.0417n {vddq} 43.2083n 0 43.6667n 0 43.8333n {vddq} 44.2917n {vddq}
+ 44.4583n 0 44.9167n 0 45.0833n {vddq} 45.5417n {vddq} 45.7083n 0 46.7917n 0 46.9583n {vddq}
+ 49.9167n {vddq} 50.0833n 0 50.5417n 0 50.7083n {vddq} 51.1667n {vddq} 51.3333n 0 53.6667n 0
+ 53.8333n {vddq} 55.5417n {vddq} 55.7083n 0 59.9167n 0 60.0833n {vddq} 64.9167n {vddq} 65.0833n 0
+ 72.5000n 0)
